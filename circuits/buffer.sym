v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 130 -100 130 100 {}
L 4 130 100 -130 100 {}
L 4 -130 100 -130 -100 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 80 -130 80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 130 0 150 0 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VDD dir=inout}
B 5 -152.5 77.5 -147.5 82.5 {name=VSS dir=inout}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VBG dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=INN dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=VREF dir=out}
B 5 -152.5 -2.5 -147.5 2.5 {name=IBIAS dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=PDN dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=PDN_B dir=in}
T {VDD} -125 -86 0 0 0.2 0.2 {}
T {VSS} -125 74 0 0 0.2 0.2 {}
T {VBG} -125 -46 0 0 0.2 0.2 {}
T {INN} -125 -26 0 0 0.2 0.2 {}
T {VREF} 125 -6 0 1 0.2 0.2 {}
T {IBIAS} -125 -6 0 0 0.2 0.2 {}
T {PDN} -125 14 0 0 0.2 0.2 {}
T {PDN_B} -125 34 0 0 0.2 0.2 {}
T {@symname} -40 -96 0 0 0.25 0.25 {}
T {@name} -130 -120 0 0 0.25 0.25 {}
