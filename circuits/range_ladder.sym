v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 130 -70 130 70 {}
L 4 130 70 -130 70 {}
L 4 -130 70 -130 -70 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 50 -130 50 {}
L 4 -150 -10 -130 -10 {}
L 4 130 0 150 0 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VDD dir=inout}
B 5 -152.5 47.5 -147.5 52.5 {name=VSS dir=inout}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VREF dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=INN dir=out}
B 5 -152.5 17.5 -147.5 22.5 {name=RSEL dir=in}
T {VDD} -125 -56 0 0 0.2 0.2 {}
T {VSS} -125 44 0 0 0.2 0.2 {}
T {VREF} -125 -16 0 0 0.2 0.2 {}
T {INN} 125 -6 0 1 0.2 0.2 {}
T {RSEL} -125 14 0 0 0.2 0.2 {}
T {@symname} -50 -66 0 0 0.25 0.25 {}
T {@name} -130 -90 0 0 0.25 0.25 {}
