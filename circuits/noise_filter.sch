v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_noise_filter.py.} -200 -190 0 0 0.2 0.2 {}
T {Eight rhigh segments of 2 by 85 um (483 kOhm) with 20 pF set the corner near 16 kHz.} -200 -160 0 0 0.2 0.2 {}
T {Top plate (c0) on VBG keeps the bottom plate's substrate capacitance on VSS.} -200 -130 0 0 0.2 0.2 {}
T {1 by 0.45 um switches discharge 20 pF to 1% in 0.15 us at tt (0.21 us at ss, 85 C, 3.0 V) and leak about 10 pA each at 85 C ff.} -200 -100 0 0 0.2 0.2 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=VBG_RAW}
C {opin.sym} -100 -250 0 0 {name=p2 lab=VBG}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -190 0 0 {name=p4 lab=PDN}
T {series resistor} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VBG_RAW}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=SEG1}
C {sg13g2_pr/rhigh.sym} 80 0 0 0 {name=R2 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=SEG1}
C {lab_pin.sym} 80 30 0 0 {name=l4 lab=SEG2}
C {sg13g2_pr/rhigh.sym} 160 0 0 0 {name=R3 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l5 lab=SEG2}
C {lab_pin.sym} 160 30 0 0 {name=l6 lab=SEG3}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R4 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=SEG3}
C {lab_pin.sym} 240 30 0 0 {name=l8 lab=SEG4}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=R5 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=SEG4}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=SEG5}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R6 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=SEG5}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=SEG6}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R7 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l13 lab=SEG6}
C {lab_pin.sym} 480 30 0 0 {name=l14 lab=SEG7}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R8 w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l15 lab=SEG7}
C {lab_pin.sym} 560 30 0 0 {name=l16 lab=VBG}
T {filter capacitor} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=VBG}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l19 lab=VBG}
C {lab_pin.sym} 100 230 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l21 lab=VBG}
C {lab_pin.sym} 200 230 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l23 lab=VBG}
C {lab_pin.sym} 300 230 0 0 {name=l24 lab=VSS}
T {power-down switches} 0 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=PDN}
C {lab_pin.sym} 20 370 0 1 {name=l26 lab=VBG_RAW}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l29 lab=PDN}
C {lab_pin.sym} 220 370 0 1 {name=l30 lab=VBG}
C {lab_pin.sym} 220 400 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 430 0 1 {name=l32 lab=VSS}
