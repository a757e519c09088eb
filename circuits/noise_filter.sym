v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 50 0 70 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBG_RAW dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VBG dir=out}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=PDN dir=in}
T {VBG_RAW} -55 -27 0 0 0.2 0.2 {}
T {VBG} 55 -27 0 1 0.2 0.2 {}
T {VSS} -10 30 0 0 0.2 0.2 {}
T {PDN} -55 13 0 0 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} 65 50 0 0 0.2 0.2 {}
