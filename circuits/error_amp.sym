v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -110 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 10 -80 10 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VA dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VB dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=PG dir=out}
B 5 97.5 7.5 102.5 12.5 {name=PGB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=NBIAS dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=PDN dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=PDN_B dir=in}
T {VDD} -75 -87 0 0 0.2 0.2 {}
T {VSS} -75 -57 0 0 0.2 0.2 {}
T {VA} -75 -27 0 0 0.2 0.2 {}
T {VB} -75 3 0 0 0.2 0.2 {}
T {NBIAS} -75 33 0 0 0.2 0.2 {}
T {PDN} -75 63 0 0 0.2 0.2 {}
T {PG} 75 -27 0 1 0.2 0.2 {}
T {PGB} 75 3 0 1 0.2 0.2 {}
T {PDN_B} -75 93 0 0 0.2 0.2 {}
T {@symname} -40 -135 0 0 0.2 0.2 {}
T {@name} -40 135 0 0 0.2 0.2 {}
