v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PG follows VDD above the dominant pole because the second stage is a PMOS common source from VDD.} -600 -790 0 0 0.2 0.2 {}
T {Power-down pulls x1 and x2 to VDD and NCAS to VSS.} -600 -760 0 0 0.2 0.2 {}
T {PGB is the bias input from PG. It is a port of its own so that a loop-gain bench can open the loop at PG.} -600 -820 0 0 0.2 0.2 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=VA}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=VB}
C {opin.sym} -500 -640 0 0 {name=p5 lab=PG}
C {ipin.sym} -500 -610 0 0 {name=p9 lab=PGB}
C {ipin.sym} -600 -580 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -600 -550 0 0 {name=p7 lab=PDN}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=PDN_B}

T {tail, 10 uA mirror unit} -20 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MT l=4u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=PGB}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=t}

T {input pair, W/L 40 puts 5 uA in weak inversion for the lowest thermal noise, 640 um2 a side} -20 -330 0 0 0.2 0.2 {}
T {VA on the mirror-diode side} -20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M1 l=4u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=VA}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=t}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=f1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=M2 l=4u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 220 -280 0 1 {name=l10 lab=t}
C {lab_pin.sym} 220 -250 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -220 0 1 {name=l12 lab=f2}

T {NMOS cascodes} -20 -130 0 0 0.2 0.2 {}
T {W/L 2 at about 5 uA, gate at NCAS holds f1 and f2 near 0.65 V} -20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l13 lab=NCAS}
C {lab_pin.sym} 20 -80 0 1 {name=l14 lab=x1}
C {lab_pin.sym} 20 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l16 lab=f1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l17 lab=NCAS}
C {lab_pin.sym} 220 -80 0 1 {name=l18 lab=x2}
C {lab_pin.sym} 220 -50 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -20 0 1 {name=l20 lab=f2}

T {fold sinks, 10 uA each, twice the NBIAS diode} -20 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=NBIAS}
C {lab_pin.sym} 20 70 0 1 {name=l22 lab=f1}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2 l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l25 lab=NBIAS}
C {lab_pin.sym} 220 70 0 1 {name=l26 lab=f2}
C {lab_pin.sym} 220 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l28 lab=VSS}

T {mirror load, about 5 uA, L=4u for output resistance and low offset} 380 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 420 -430 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l32 lab=x1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 620 -430 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l36 lab=x2}

T {NCAS, 2.5 uA} 780 -480 0 0 0.2 0.2 {}
T {quarter-size PG copy into a weak diode} 780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MNC l=4u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l37 lab=PGB}
C {lab_pin.sym} 820 -430 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l40 lab=NCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=MNCD l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 0 {name=l41 lab=NCAS}
C {lab_pin.sym} 820 -80 0 1 {name=l42 lab=NCAS}
C {lab_pin.sym} 820 -50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 -20 0 1 {name=l44 lab=VSS}

T {second stage} 980 -480 0 0 0.2 0.2 {}
T {4x the load W/L at twice its current, so x2 sits at x1 and the systematic offset stays small} 980 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MO l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 1020 -430 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1020 -400 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l48 lab=PG}
T {10 uA sink, twice the NBIAS diode} 980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MNO l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l49 lab=NBIAS}
C {lab_pin.sym} 1020 70 0 1 {name=l50 lab=PG}
C {lab_pin.sym} 1020 100 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l52 lab=VSS}

T {3.75 pF Miller with 65 kOhm zero} 1180 -340 0 0 0.2 0.2 {}
T {left-half-plane zero, about 70 deg core-loop phase margin} 1180 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -250 0 0 {name=RZ1 w=1e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -280 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 1200 -220 0 0 {name=l54 lab=zm}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RZ2 w=1e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l55 lab=zm}
C {lab_pin.sym} 1200 -70 0 0 {name=l56 lab=z}
C {sg13g2_pr/cap_cmim.sym} 1200 50 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=l57 lab=z}
C {lab_pin.sym} 1200 80 0 0 {name=l58 lab=PG}

T {power-down switches, minimum length} 1380 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MPD1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l59 lab=PDN_B}
C {lab_pin.sym} 1420 -430 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1420 -400 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 -370 0 1 {name=l62 lab=x1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MPD2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l63 lab=PDN_B}
C {lab_pin.sym} 1620 -430 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1620 -400 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1620 -370 0 1 {name=l66 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MPD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l67 lab=PDN}
C {lab_pin.sym} 1420 70 0 1 {name=l68 lab=NCAS}
C {lab_pin.sym} 1420 100 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1420 130 0 1 {name=l70 lab=VSS}

T {wire loads, about 10 fF per 100 um of route} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -600 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l71 lab=PG}
C {lab_pin.sym} 0 -570 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 -600 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 -630 0 0 {name=l101 lab=PGB}
C {lab_pin.sym} -100 -570 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 -600 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l73 lab=VA}
C {lab_pin.sym} 100 -570 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -600 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 -630 0 0 {name=l75 lab=VB}
C {lab_pin.sym} 200 -570 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -600 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l77 lab=NBIAS}
C {lab_pin.sym} 300 -570 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 -600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l79 lab=PDN}
C {lab_pin.sym} 400 -570 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -600 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l81 lab=PDN_B}
C {lab_pin.sym} 500 -570 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -600 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l83 lab=t}
C {lab_pin.sym} 600 -570 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -600 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -630 0 0 {name=l85 lab=f1}
C {lab_pin.sym} 700 -570 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -600 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l87 lab=f2}
C {lab_pin.sym} 800 -570 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -600 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 900 -570 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -600 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l91 lab=x2}
C {lab_pin.sym} 1000 -570 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -600 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 0 {name=l93 lab=NCAS}
C {lab_pin.sym} 1100 -570 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -600 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l95 lab=zm}
C {lab_pin.sym} 1200 -570 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -600 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l97 lab=z}
C {lab_pin.sym} 1300 -570 0 0 {name=l98 lab=VSS}
