v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=PDN dir=out}
B 5 77.5 17.5 82.5 22.5 {name=PDN_B dir=out}
T {VDD} -55 -47 0 0 0.2 0.2 {}
T {VSS} -55 -17 0 0 0.2 0.2 {}
T {EN} -55 13 0 0 0.2 0.2 {}
T {PDN} 55 -27 0 1 0.2 0.2 {}
T {PDN_B} 55 13 0 1 0.2 0.2 {}
T {@symname} -30 -95 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
