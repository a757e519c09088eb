v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {The start-up releases at about 25% of nominal core current, where the 2.5 uA sense overcomes the 0.6 uA reference sink at s.} -600 -960 0 0 0.2 0.2 {}
T {PDN cuts the string current and the inverter, holds the pull-down off and holds s low.} -600 -930 0 0 0.2 0.2 {}
C {iopin.sym} -600 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -850 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=PG}
C {ipin.sym} -600 -790 0 0 {name=p4 lab=PDN}
C {ipin.sym} -600 -760 0 0 {name=p5 lab=PDN_B}

T {quarter-size copy of the 15u/8u mirror unit, 2.5 uA sense} -20 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MS l=8u w=3.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=PG}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=s}

T {reference string, 14 rhigh segments, about 2 MOhm} 180 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -700 0 0 {name=R1 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -730 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 200 -670 0 0 {name=l6 lab=r1}
C {sg13g2_pr/rhigh.sym} 280 -700 0 0 {name=R2 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -730 0 0 {name=l7 lab=r1}
C {lab_pin.sym} 280 -670 0 0 {name=l8 lab=r2}
C {sg13g2_pr/rhigh.sym} 360 -700 0 0 {name=R3 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -730 0 0 {name=l9 lab=r2}
C {lab_pin.sym} 360 -670 0 0 {name=l10 lab=r3}
C {sg13g2_pr/rhigh.sym} 440 -700 0 0 {name=R4 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -730 0 0 {name=l11 lab=r3}
C {lab_pin.sym} 440 -670 0 0 {name=l12 lab=r4}
C {sg13g2_pr/rhigh.sym} 520 -700 0 0 {name=R5 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -730 0 0 {name=l13 lab=r4}
C {lab_pin.sym} 520 -670 0 0 {name=l14 lab=r5}
C {sg13g2_pr/rhigh.sym} 600 -700 0 0 {name=R6 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -730 0 0 {name=l15 lab=r5}
C {lab_pin.sym} 600 -670 0 0 {name=l16 lab=r6}
C {sg13g2_pr/rhigh.sym} 680 -700 0 0 {name=R7 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -730 0 0 {name=l17 lab=r6}
C {lab_pin.sym} 680 -670 0 0 {name=l18 lab=r7}
C {sg13g2_pr/rhigh.sym} 760 -700 0 0 {name=R8 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -730 0 0 {name=l19 lab=r7}
C {lab_pin.sym} 760 -670 0 0 {name=l20 lab=r8}
C {sg13g2_pr/rhigh.sym} 840 -700 0 0 {name=R9 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -730 0 0 {name=l21 lab=r8}
C {lab_pin.sym} 840 -670 0 0 {name=l22 lab=r9}
C {sg13g2_pr/rhigh.sym} 920 -700 0 0 {name=R10 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -730 0 0 {name=l23 lab=r9}
C {lab_pin.sym} 920 -670 0 0 {name=l24 lab=r10}
C {sg13g2_pr/rhigh.sym} 1000 -700 0 0 {name=R11 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -730 0 0 {name=l25 lab=r10}
C {lab_pin.sym} 1000 -670 0 0 {name=l26 lab=r11}
C {sg13g2_pr/rhigh.sym} 1080 -700 0 0 {name=R12 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -730 0 0 {name=l27 lab=r11}
C {lab_pin.sym} 1080 -670 0 0 {name=l28 lab=r12}
C {sg13g2_pr/rhigh.sym} 1160 -700 0 0 {name=R13 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -730 0 0 {name=l29 lab=r12}
C {lab_pin.sym} 1160 -670 0 0 {name=l30 lab=r13}
C {sg13g2_pr/rhigh.sym} 1240 -700 0 0 {name=R14 w=1e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -730 0 0 {name=l31 lab=r13}
C {lab_pin.sym} 1240 -670 0 0 {name=l32 lab=r14}

T {string enable, minimum length} 180 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l33 lab=PDN_B}
C {lab_pin.sym} 220 -230 0 1 {name=l34 lab=r14}
C {lab_pin.sym} 220 -200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l36 lab=nref}

T {2:1 mirror, 0.6 uA reference sink} -20 30 0 0 0.2 0.2 {}
T {MRP, minimum size, holds nref low while PDN} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MR l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l37 lab=nref}
C {lab_pin.sym} 20 -80 0 1 {name=l38 lab=s}
C {lab_pin.sym} 20 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MD l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 0 {name=l41 lab=nref}
C {lab_pin.sym} 420 -80 0 1 {name=l42 lab=nref}
C {lab_pin.sym} 420 -50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 -20 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=MRP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -50 0 0 {name=l45 lab=PDN}
C {lab_pin.sym} 620 -80 0 1 {name=l46 lab=nref}
C {lab_pin.sym} 620 -50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -20 0 1 {name=l48 lab=VSS}

T {inverter, cut by PDN} 780 -480 0 0 0.2 0.2 {}
T {minimum size, as it only switches MK. MIK holds kick low while PDN.} 780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MIP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l49 lab=PDN}
C {lab_pin.sym} 820 -430 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l52 lab=ip}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=MI1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=l53 lab=s}
C {lab_pin.sym} 820 -280 0 1 {name=l54 lab=ip}
C {lab_pin.sym} 820 -250 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 820 -220 0 1 {name=l56 lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 0 {name=l57 lab=s}
C {lab_pin.sym} 820 -80 0 1 {name=l58 lab=kick}
C {lab_pin.sym} 820 -50 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 -20 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -50 0 0 {name=MIK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 0 {name=l61 lab=PDN}
C {lab_pin.sym} 1020 -80 0 1 {name=l62 lab=kick}
C {lab_pin.sym} 1020 -50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -20 0 1 {name=l64 lab=VSS}

T {weak PG pull-down that the error amplifier can always override} 1180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -50 0 0 {name=MK l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -50 0 0 {name=l65 lab=kick}
C {lab_pin.sym} 1220 -80 0 1 {name=l66 lab=PG}
C {lab_pin.sym} 1220 -50 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 -20 0 1 {name=l68 lab=VSS}

T {holds s low while PDN, so every start begins from the same state} 1380 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -50 0 0 {name=MSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -50 0 0 {name=l201 lab=PDN}
C {lab_pin.sym} 1420 -80 0 1 {name=l202 lab=s}
C {lab_pin.sym} 1420 -50 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1420 -20 0 1 {name=l204 lab=VSS}
