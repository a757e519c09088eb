v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PDN and PDN_B each carry about 0.15 pF of switch gates and routes across the macro (ngspice at tt).} -200 -320 0 0 0.2 0.2 {}
T {PMOS 2.5x the NMOS for equal rise and fall. Edges of 1.6 ns on PDN and 0.4 ns on PDN_B at ss, -20 C, 3.0 V.} -200 -290 0 0 0.2 0.2 {}
T {EN inverter} -60 -180 0 0 0.2 0.2 {}
T {PDN_B inverter} 240 -180 0 0 0.2 0.2 {}
C {iopin.sym} -200 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=EN}
C {opin.sym} -120 -180 0 0 {name=p4 lab=PDN}
C {opin.sym} -120 -150 0 0 {name=p5 lab=PDN_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=PDN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=PDN}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=PDN}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l12 lab=PDN_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=PDN}
C {lab_pin.sym} 320 70 0 1 {name=l14 lab=PDN_B}
C {lab_pin.sym} 320 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l16 lab=VSS}
