v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LADDER} -40 -40 0 0 0.4 0.4 {}
T {23 equal rhigh segments of about 4.33 kOhm, 2 um wide for low flicker noise} -40 0 0 0 0.2 0.2 {}
T {tap T16 gives 1.5 V, tap T12 gives 2.0 V} -40 30 0 0 0.2 0.2 {}
T {TAP SWITCHES} 800 -40 0 0 0.4 0.4 {}
T {NMOS alone, because both taps sit near 1.04 V (1.4 V at most during a range change), far below VDD minus VTH} 800 0 0 0 0.2 0.2 {}
T {4u wide to keep the on-resistance noise small against the ladder} 800 30 0 0 0.2 0.2 {}
T {RSEL INVERTERS} 800 460 0 0 0.4 0.4 {}
T {minimum length, PMOS twice the NMOS} 800 500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VREF}
C {opin.sym} -400 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=RSEL}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R23 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=T22}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R22 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=T22}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=T21}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R21 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=T21}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=T20}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R20 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=T20}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=T19}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R19 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l9 lab=T19}
C {lab_pin.sym} 0 530 0 0 {name=l10 lab=T18}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R18 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l11 lab=T18}
C {lab_pin.sym} 0 630 0 0 {name=l12 lab=T17}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R17 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l13 lab=T17}
C {lab_pin.sym} 0 730 0 0 {name=l14 lab=T16}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R16 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l15 lab=T16}
C {lab_pin.sym} 0 830 0 0 {name=l16 lab=T15}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R15 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l17 lab=T15}
C {lab_pin.sym} 0 930 0 0 {name=l18 lab=T14}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R14 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l19 lab=T14}
C {lab_pin.sym} 0 1030 0 0 {name=l20 lab=T13}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=R13 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l21 lab=T13}
C {lab_pin.sym} 0 1130 0 0 {name=l22 lab=T12}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R12 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l23 lab=T12}
C {lab_pin.sym} 0 1230 0 0 {name=l24 lab=T11}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R11 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l25 lab=T11}
C {lab_pin.sym} 0 1330 0 0 {name=l26 lab=T10}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=R10 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l27 lab=T10}
C {lab_pin.sym} 0 1430 0 0 {name=l28 lab=T9}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=R9 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l29 lab=T9}
C {lab_pin.sym} 0 1530 0 0 {name=l30 lab=T8}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=R8 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l31 lab=T8}
C {lab_pin.sym} 0 1630 0 0 {name=l32 lab=T7}
C {sg13g2_pr/rhigh.sym} 0 1700 0 0 {name=R7 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l33 lab=T7}
C {lab_pin.sym} 0 1730 0 0 {name=l34 lab=T6}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=R6 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l35 lab=T6}
C {lab_pin.sym} 0 1830 0 0 {name=l36 lab=T5}
C {sg13g2_pr/rhigh.sym} 0 1900 0 0 {name=R5 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l37 lab=T5}
C {lab_pin.sym} 0 1930 0 0 {name=l38 lab=T4}
C {sg13g2_pr/rhigh.sym} 0 2000 0 0 {name=R4 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l39 lab=T4}
C {lab_pin.sym} 0 2030 0 0 {name=l40 lab=T3}
C {sg13g2_pr/rhigh.sym} 0 2100 0 0 {name=R3 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l41 lab=T3}
C {lab_pin.sym} 0 2130 0 0 {name=l42 lab=T2}
C {sg13g2_pr/rhigh.sym} 0 2200 0 0 {name=R2 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l43 lab=T2}
C {lab_pin.sym} 0 2230 0 0 {name=l44 lab=T1}
C {sg13g2_pr/rhigh.sym} 0 2300 0 0 {name=R1 w=2e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2270 0 0 {name=l45 lab=T1}
C {lab_pin.sym} 0 2330 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MS16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l47 lab=T16}
C {lab_pin.sym} 880 200 0 0 {name=l48 lab=SEL_LOW}
C {lab_pin.sym} 920 230 0 1 {name=l49 lab=INN}
C {lab_pin.sym} 920 200 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 350 0 0 {name=MS12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l51 lab=T12}
C {lab_pin.sym} 880 350 0 0 {name=l52 lab=SEL_HIGH}
C {lab_pin.sym} 920 380 0 1 {name=l53 lab=INN}
C {lab_pin.sym} 920 350 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MI1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l56 lab=RSEL}
C {lab_pin.sym} 920 630 0 1 {name=l57 lab=SEL_LOW}
C {lab_pin.sym} 920 600 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l59 lab=SEL_LOW}
C {lab_pin.sym} 880 750 0 0 {name=l60 lab=RSEL}
C {lab_pin.sym} 920 780 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 600 0 0 {name=MI2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 570 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1130 600 0 0 {name=l64 lab=SEL_LOW}
C {lab_pin.sym} 1170 630 0 1 {name=l65 lab=SEL_HIGH}
C {lab_pin.sym} 1170 600 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 750 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 720 0 1 {name=l67 lab=SEL_HIGH}
C {lab_pin.sym} 1130 750 0 0 {name=l68 lab=SEL_LOW}
C {lab_pin.sym} 1170 780 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1170 750 0 1 {name=l70 lab=VSS}
