v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Every npn13G2 sets selft=0 through its own format line. The self-heating node stalls the operating point at microamp currents, and the heating is far below 0.1 K.} -600 -860 0 0 0.2 0.2 {}
T {Power-down pulls PG and PCAS to VDD and NBIAS to VSS.} -600 -830 0 0 0.2 0.2 {}
T {The Q2 array, the kR string and the kR tap loads are typed out by gen_ptat_core_arrays.py. The rest is typed by hand.} -600 -800 0 0 0.2 0.2 {}
C {iopin.sym} -600 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -730 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -700 0 0 {name=p3 lab=PG}
C {opin.sym} -500 -700 0 0 {name=p4 lab=VA}
C {opin.sym} -500 -670 0 0 {name=p5 lab=VB}
C {opin.sym} -500 -640 0 0 {name=p6 lab=VBG_RAW}
C {opin.sym} -500 -610 0 0 {name=p7 lab=IBIAS}
C {opin.sym} -500 -580 0 0 {name=p8 lab=NBIAS}
C {ipin.sym} -600 -670 0 0 {name=p9 lab=PDN}
C {ipin.sym} -600 -640 0 0 {name=p10 lab=PDN_B}

T {mirror units} -20 -480 0 0 0.2 0.2 {}
T {10 uA at VSG about 1 V, L=4u for matching and low flicker} -20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MA l=4u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=PG}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MB l=4u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l8 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MC l=4u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 420 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l12 lab=sc}
T {IBIAS copy, 10 uA to the buffer} 580 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MI l=4u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 620 -430 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l16 lab=si}

T {cascodes, L=1u as the unit above sets the match} -20 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MAC l=1u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l17 lab=PCAS}
C {lab_pin.sym} 20 -330 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 20 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l20 lab=VA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MBC l=1u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l21 lab=PCAS}
C {lab_pin.sym} 220 -330 0 1 {name=l22 lab=sb}
C {lab_pin.sym} 220 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l24 lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MCC l=1u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l25 lab=PCAS}
C {lab_pin.sym} 420 -330 0 1 {name=l26 lab=sc}
C {lab_pin.sym} 420 -300 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l28 lab=VBG_RAW}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MIC l=1u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l29 lab=PCAS}
C {lab_pin.sym} 620 -330 0 1 {name=l30 lab=si}
C {lab_pin.sym} 620 -300 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l32 lab=IBIAS}

T {NBIAS copy, 5 uA into a 4u/10u diode, the reference of every NMOS sink} 780 -480 0 0 0.2 0.2 {}
T {MN has no cascode so that NBIAS never depends on PCAS. A cascode here would allow a second zero-current state.} 780 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MN l=4u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l33 lab=PG}
C {lab_pin.sym} 820 -430 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l36 lab=NBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -250 0 0 {name=MND l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 820 -280 0 1 {name=l38 lab=NBIAS}
C {lab_pin.sym} 820 -250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -220 0 1 {name=l40 lab=VSS}

T {PCAS, weak diode on 2.5 uA, about 1.3 V below VDD so the mirror keeps 0.5 V across it} 980 -480 0 0 0.2 0.2 {}
T {MCS sinks 2.5 uA, half the NBIAS diode} 980 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MCD l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l41 lab=PCAS}
C {lab_pin.sym} 1020 -430 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1020 -400 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l44 lab=PCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -250 0 0 {name=MCS l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -250 0 0 {name=l45 lab=NBIAS}
C {lab_pin.sym} 1020 -280 0 1 {name=l46 lab=PCAS}
C {lab_pin.sym} 1020 -250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -220 0 1 {name=l48 lab=VSS}

T {power-down switches, minimum length} 1180 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPD1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l49 lab=PDN_B}
C {lab_pin.sym} 1220 -430 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l52 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MPD2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l53 lab=PDN_B}
C {lab_pin.sym} 1420 -430 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1420 -400 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1420 -370 0 1 {name=l56 lab=PCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=MPD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -250 0 0 {name=l57 lab=PDN}
C {lab_pin.sym} 1220 -280 0 1 {name=l58 lab=NBIAS}
C {lab_pin.sym} 1220 -250 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 -220 0 1 {name=l60 lab=VSS}

T {Q1, four units} -20 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 70 0 1 {name=l61 lab=VA}
C {lab_pin.sym} -20 100 0 0 {name=l62 lab=VA}
C {lab_pin.sym} 20 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 120 70 0 1 {name=l65 lab=VA}
C {lab_pin.sym} 80 100 0 0 {name=l66 lab=VA}
C {lab_pin.sym} 120 130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 70 0 1 {name=l69 lab=VA}
C {lab_pin.sym} 180 100 0 0 {name=l70 lab=VA}
C {lab_pin.sym} 220 130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 70 0 1 {name=l73 lab=VA}
C {lab_pin.sym} 280 100 0 0 {name=l74 lab=VA}
C {lab_pin.sym} 320 130 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l76 lab=VSS}

T {R, five rppd units of 1.1 kOhm} 480 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R1 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l77 lab=VB}
C {lab_pin.sym} 500 130 0 0 {name=l78 lab=RSEG1}
C {sg13g2_pr/rppd.sym} 580 100 0 0 {name=R2 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 70 0 0 {name=l79 lab=RSEG1}
C {lab_pin.sym} 580 130 0 0 {name=l80 lab=RSEG2}
C {sg13g2_pr/rppd.sym} 660 100 0 0 {name=R3 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 70 0 0 {name=l81 lab=RSEG2}
C {lab_pin.sym} 660 130 0 0 {name=l82 lab=RSEG3}
C {sg13g2_pr/rppd.sym} 740 100 0 0 {name=R4 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l83 lab=RSEG3}
C {lab_pin.sym} 740 130 0 0 {name=l84 lab=RSEG4}
C {sg13g2_pr/rppd.sym} 820 100 0 0 {name=R5 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 70 0 0 {name=l85 lab=RSEG4}
C {lab_pin.sym} 820 130 0 0 {name=l86 lab=q2}

T {Q2, 32 units for a density ratio of 8} -20 220 0 0 0.2 0.2 {}
T {kR, 32 units, so k = 6.4 puts VBG_RAW at the zero-TC point (about 1.042 V)} 980 20 0 0 0.2 0.2 {}

T {Q3, four units} 2380 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 100 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2420 70 0 1 {name=l87 lab=q3}
C {lab_pin.sym} 2380 100 0 0 {name=l88 lab=q3}
C {lab_pin.sym} 2420 130 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 100 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2520 70 0 1 {name=l91 lab=q3}
C {lab_pin.sym} 2480 100 0 0 {name=l92 lab=q3}
C {lab_pin.sym} 2520 130 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2520 100 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 100 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2620 70 0 1 {name=l95 lab=q3}
C {lab_pin.sym} 2580 100 0 0 {name=l96 lab=q3}
C {lab_pin.sym} 2620 130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2620 100 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 100 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2720 70 0 1 {name=l99 lab=q3}
C {lab_pin.sym} 2680 100 0 0 {name=l100 lab=q3}
C {lab_pin.sym} 2720 130 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2720 100 0 1 {name=l102 lab=VSS}

T {wire loads, about 10 fF per 100 um of route} 0 -700 0 0 0.2 0.2 {}
T {PG reaches every mirror gate across the core} 0 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -600 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l103 lab=PG}
C {lab_pin.sym} 0 -570 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 -600 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l105 lab=VA}
C {lab_pin.sym} 100 -570 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -600 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 -630 0 0 {name=l107 lab=VB}
C {lab_pin.sym} 200 -570 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -600 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l109 lab=VBG_RAW}
C {lab_pin.sym} 300 -570 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 -600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l111 lab=IBIAS}
C {lab_pin.sym} 400 -570 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -600 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l113 lab=NBIAS}
C {lab_pin.sym} 500 -570 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -600 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l115 lab=PCAS}
C {lab_pin.sym} 600 -570 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -600 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 -630 0 0 {name=l117 lab=PDN}
C {lab_pin.sym} 700 -570 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -600 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l119 lab=PDN_B}
C {lab_pin.sym} 800 -570 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -600 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l121 lab=sa}
C {lab_pin.sym} 900 -570 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -600 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l123 lab=sb}
C {lab_pin.sym} 1000 -570 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -600 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 0 {name=l125 lab=sc}
C {lab_pin.sym} 1100 -570 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -600 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l127 lab=si}
C {lab_pin.sym} 1200 -570 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -600 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l129 lab=RSEG1}
C {lab_pin.sym} 1300 -570 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -600 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -630 0 0 {name=l131 lab=RSEG2}
C {lab_pin.sym} 1400 -570 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -600 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l133 lab=RSEG3}
C {lab_pin.sym} 1500 -570 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 -600 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -630 0 0 {name=l135 lab=RSEG4}
C {lab_pin.sym} 1600 -570 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -600 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 0 {name=l137 lab=q2}
C {lab_pin.sym} 1700 -570 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -600 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l139 lab=q3}
C {lab_pin.sym} 1800 -570 0 0 {name=l140 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 270 0 1 {name=lq1 lab=q2}
C {lab_pin.sym} -20 300 0 0 {name=lq2 lab=q2}
C {lab_pin.sym} 20 330 0 1 {name=lq3 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=lq4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 300 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 120 270 0 1 {name=lq5 lab=q2}
C {lab_pin.sym} 80 300 0 0 {name=lq6 lab=q2}
C {lab_pin.sym} 120 330 0 1 {name=lq7 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=lq8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 270 0 1 {name=lq9 lab=q2}
C {lab_pin.sym} 180 300 0 0 {name=lq10 lab=q2}
C {lab_pin.sym} 220 330 0 1 {name=lq11 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=lq12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 270 0 1 {name=lq13 lab=q2}
C {lab_pin.sym} 280 300 0 0 {name=lq14 lab=q2}
C {lab_pin.sym} 320 330 0 1 {name=lq15 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=lq16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 270 0 1 {name=lq17 lab=q2}
C {lab_pin.sym} 380 300 0 0 {name=lq18 lab=q2}
C {lab_pin.sym} 420 330 0 1 {name=lq19 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=lq20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 270 0 1 {name=lq21 lab=q2}
C {lab_pin.sym} 480 300 0 0 {name=lq22 lab=q2}
C {lab_pin.sym} 520 330 0 1 {name=lq23 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=lq24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 270 0 1 {name=lq25 lab=q2}
C {lab_pin.sym} 580 300 0 0 {name=lq26 lab=q2}
C {lab_pin.sym} 620 330 0 1 {name=lq27 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=lq28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 270 0 1 {name=lq29 lab=q2}
C {lab_pin.sym} 680 300 0 0 {name=lq30 lab=q2}
C {lab_pin.sym} 720 330 0 1 {name=lq31 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=lq32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 370 0 1 {name=lq33 lab=q2}
C {lab_pin.sym} -20 400 0 0 {name=lq34 lab=q2}
C {lab_pin.sym} 20 430 0 1 {name=lq35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=lq36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 120 370 0 1 {name=lq37 lab=q2}
C {lab_pin.sym} 80 400 0 0 {name=lq38 lab=q2}
C {lab_pin.sym} 120 430 0 1 {name=lq39 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=lq40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 370 0 1 {name=lq41 lab=q2}
C {lab_pin.sym} 180 400 0 0 {name=lq42 lab=q2}
C {lab_pin.sym} 220 430 0 1 {name=lq43 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=lq44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 370 0 1 {name=lq45 lab=q2}
C {lab_pin.sym} 280 400 0 0 {name=lq46 lab=q2}
C {lab_pin.sym} 320 430 0 1 {name=lq47 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=lq48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 370 0 1 {name=lq49 lab=q2}
C {lab_pin.sym} 380 400 0 0 {name=lq50 lab=q2}
C {lab_pin.sym} 420 430 0 1 {name=lq51 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=lq52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 370 0 1 {name=lq53 lab=q2}
C {lab_pin.sym} 480 400 0 0 {name=lq54 lab=q2}
C {lab_pin.sym} 520 430 0 1 {name=lq55 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=lq56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 370 0 1 {name=lq57 lab=q2}
C {lab_pin.sym} 580 400 0 0 {name=lq58 lab=q2}
C {lab_pin.sym} 620 430 0 1 {name=lq59 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=lq60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 400 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 370 0 1 {name=lq61 lab=q2}
C {lab_pin.sym} 680 400 0 0 {name=lq62 lab=q2}
C {lab_pin.sym} 720 430 0 1 {name=lq63 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=lq64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 470 0 1 {name=lq65 lab=q2}
C {lab_pin.sym} -20 500 0 0 {name=lq66 lab=q2}
C {lab_pin.sym} 20 530 0 1 {name=lq67 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=lq68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 500 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 120 470 0 1 {name=lq69 lab=q2}
C {lab_pin.sym} 80 500 0 0 {name=lq70 lab=q2}
C {lab_pin.sym} 120 530 0 1 {name=lq71 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=lq72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 470 0 1 {name=lq73 lab=q2}
C {lab_pin.sym} 180 500 0 0 {name=lq74 lab=q2}
C {lab_pin.sym} 220 530 0 1 {name=lq75 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=lq76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 470 0 1 {name=lq77 lab=q2}
C {lab_pin.sym} 280 500 0 0 {name=lq78 lab=q2}
C {lab_pin.sym} 320 530 0 1 {name=lq79 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=lq80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 500 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 470 0 1 {name=lq81 lab=q2}
C {lab_pin.sym} 380 500 0 0 {name=lq82 lab=q2}
C {lab_pin.sym} 420 530 0 1 {name=lq83 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=lq84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 500 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 470 0 1 {name=lq85 lab=q2}
C {lab_pin.sym} 480 500 0 0 {name=lq86 lab=q2}
C {lab_pin.sym} 520 530 0 1 {name=lq87 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=lq88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 470 0 1 {name=lq89 lab=q2}
C {lab_pin.sym} 580 500 0 0 {name=lq90 lab=q2}
C {lab_pin.sym} 620 530 0 1 {name=lq91 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=lq92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 500 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 470 0 1 {name=lq93 lab=q2}
C {lab_pin.sym} 680 500 0 0 {name=lq94 lab=q2}
C {lab_pin.sym} 720 530 0 1 {name=lq95 lab=VSS}
C {lab_pin.sym} 720 500 0 1 {name=lq96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 570 0 1 {name=lq97 lab=q2}
C {lab_pin.sym} -20 600 0 0 {name=lq98 lab=q2}
C {lab_pin.sym} 20 630 0 1 {name=lq99 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=lq100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 600 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 120 570 0 1 {name=lq101 lab=q2}
C {lab_pin.sym} 80 600 0 0 {name=lq102 lab=q2}
C {lab_pin.sym} 120 630 0 1 {name=lq103 lab=VSS}
C {lab_pin.sym} 120 600 0 1 {name=lq104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 570 0 1 {name=lq105 lab=q2}
C {lab_pin.sym} 180 600 0 0 {name=lq106 lab=q2}
C {lab_pin.sym} 220 630 0 1 {name=lq107 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=lq108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 570 0 1 {name=lq109 lab=q2}
C {lab_pin.sym} 280 600 0 0 {name=lq110 lab=q2}
C {lab_pin.sym} 320 630 0 1 {name=lq111 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=lq112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 570 0 1 {name=lq113 lab=q2}
C {lab_pin.sym} 380 600 0 0 {name=lq114 lab=q2}
C {lab_pin.sym} 420 630 0 1 {name=lq115 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=lq116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 600 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 570 0 1 {name=lq117 lab=q2}
C {lab_pin.sym} 480 600 0 0 {name=lq118 lab=q2}
C {lab_pin.sym} 520 630 0 1 {name=lq119 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=lq120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 570 0 1 {name=lq121 lab=q2}
C {lab_pin.sym} 580 600 0 0 {name=lq122 lab=q2}
C {lab_pin.sym} 620 630 0 1 {name=lq123 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=lq124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 600 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 570 0 1 {name=lq125 lab=q2}
C {lab_pin.sym} 680 600 0 0 {name=lq126 lab=q2}
C {lab_pin.sym} 720 630 0 1 {name=lq127 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=lq128 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RK1 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=lk1 lab=VBG_RAW}
C {lab_pin.sym} 1000 130 0 0 {name=lk2 lab=KSEG1}
C {sg13g2_pr/rppd.sym} 1080 100 0 0 {name=RK2 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 70 0 0 {name=lk3 lab=KSEG1}
C {lab_pin.sym} 1080 130 0 0 {name=lk4 lab=KSEG2}
C {sg13g2_pr/rppd.sym} 1160 100 0 0 {name=RK3 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 70 0 0 {name=lk5 lab=KSEG2}
C {lab_pin.sym} 1160 130 0 0 {name=lk6 lab=KSEG3}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=RK4 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 0 {name=lk7 lab=KSEG3}
C {lab_pin.sym} 1240 130 0 0 {name=lk8 lab=KSEG4}
C {sg13g2_pr/rppd.sym} 1320 100 0 0 {name=RK5 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 70 0 0 {name=lk9 lab=KSEG4}
C {lab_pin.sym} 1320 130 0 0 {name=lk10 lab=KSEG5}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RK6 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=lk11 lab=KSEG5}
C {lab_pin.sym} 1400 130 0 0 {name=lk12 lab=KSEG6}
C {sg13g2_pr/rppd.sym} 1480 100 0 0 {name=RK7 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 70 0 0 {name=lk13 lab=KSEG6}
C {lab_pin.sym} 1480 130 0 0 {name=lk14 lab=KSEG7}
C {sg13g2_pr/rppd.sym} 1560 100 0 0 {name=RK8 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 70 0 0 {name=lk15 lab=KSEG7}
C {lab_pin.sym} 1560 130 0 0 {name=lk16 lab=KSEG8}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=RK9 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 0 {name=lk17 lab=KSEG8}
C {lab_pin.sym} 1640 130 0 0 {name=lk18 lab=KSEG9}
C {sg13g2_pr/rppd.sym} 1720 100 0 0 {name=RK10 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 70 0 0 {name=lk19 lab=KSEG9}
C {lab_pin.sym} 1720 130 0 0 {name=lk20 lab=KSEG10}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RK11 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=lk21 lab=KSEG10}
C {lab_pin.sym} 1800 130 0 0 {name=lk22 lab=KSEG11}
C {sg13g2_pr/rppd.sym} 1880 100 0 0 {name=RK12 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 70 0 0 {name=lk23 lab=KSEG11}
C {lab_pin.sym} 1880 130 0 0 {name=lk24 lab=KSEG12}
C {sg13g2_pr/rppd.sym} 1960 100 0 0 {name=RK13 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 70 0 0 {name=lk25 lab=KSEG12}
C {lab_pin.sym} 1960 130 0 0 {name=lk26 lab=KSEG13}
C {sg13g2_pr/rppd.sym} 2040 100 0 0 {name=RK14 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 70 0 0 {name=lk27 lab=KSEG13}
C {lab_pin.sym} 2040 130 0 0 {name=lk28 lab=KSEG14}
C {sg13g2_pr/rppd.sym} 2120 100 0 0 {name=RK15 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 70 0 0 {name=lk29 lab=KSEG14}
C {lab_pin.sym} 2120 130 0 0 {name=lk30 lab=KSEG15}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=RK16 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 70 0 0 {name=lk31 lab=KSEG15}
C {lab_pin.sym} 2200 130 0 0 {name=lk32 lab=KSEG16}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RK17 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 0 {name=lk33 lab=KSEG16}
C {lab_pin.sym} 1000 280 0 0 {name=lk34 lab=KSEG17}
C {sg13g2_pr/rppd.sym} 1080 250 0 0 {name=RK18 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 220 0 0 {name=lk35 lab=KSEG17}
C {lab_pin.sym} 1080 280 0 0 {name=lk36 lab=KSEG18}
C {sg13g2_pr/rppd.sym} 1160 250 0 0 {name=RK19 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 220 0 0 {name=lk37 lab=KSEG18}
C {lab_pin.sym} 1160 280 0 0 {name=lk38 lab=KSEG19}
C {sg13g2_pr/rppd.sym} 1240 250 0 0 {name=RK20 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 220 0 0 {name=lk39 lab=KSEG19}
C {lab_pin.sym} 1240 280 0 0 {name=lk40 lab=KSEG20}
C {sg13g2_pr/rppd.sym} 1320 250 0 0 {name=RK21 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 220 0 0 {name=lk41 lab=KSEG20}
C {lab_pin.sym} 1320 280 0 0 {name=lk42 lab=KSEG21}
C {sg13g2_pr/rppd.sym} 1400 250 0 0 {name=RK22 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 220 0 0 {name=lk43 lab=KSEG21}
C {lab_pin.sym} 1400 280 0 0 {name=lk44 lab=KSEG22}
C {sg13g2_pr/rppd.sym} 1480 250 0 0 {name=RK23 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 220 0 0 {name=lk45 lab=KSEG22}
C {lab_pin.sym} 1480 280 0 0 {name=lk46 lab=KSEG23}
C {sg13g2_pr/rppd.sym} 1560 250 0 0 {name=RK24 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 220 0 0 {name=lk47 lab=KSEG23}
C {lab_pin.sym} 1560 280 0 0 {name=lk48 lab=KSEG24}
C {sg13g2_pr/rppd.sym} 1640 250 0 0 {name=RK25 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 220 0 0 {name=lk49 lab=KSEG24}
C {lab_pin.sym} 1640 280 0 0 {name=lk50 lab=KSEG25}
C {sg13g2_pr/rppd.sym} 1720 250 0 0 {name=RK26 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 220 0 0 {name=lk51 lab=KSEG25}
C {lab_pin.sym} 1720 280 0 0 {name=lk52 lab=KSEG26}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=RK27 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=lk53 lab=KSEG26}
C {lab_pin.sym} 1800 280 0 0 {name=lk54 lab=KSEG27}
C {sg13g2_pr/rppd.sym} 1880 250 0 0 {name=RK28 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 220 0 0 {name=lk55 lab=KSEG27}
C {lab_pin.sym} 1880 280 0 0 {name=lk56 lab=KSEG28}
C {sg13g2_pr/rppd.sym} 1960 250 0 0 {name=RK29 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 220 0 0 {name=lk57 lab=KSEG28}
C {lab_pin.sym} 1960 280 0 0 {name=lk58 lab=KSEG29}
C {sg13g2_pr/rppd.sym} 2040 250 0 0 {name=RK30 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 220 0 0 {name=lk59 lab=KSEG29}
C {lab_pin.sym} 2040 280 0 0 {name=lk60 lab=KSEG30}
C {sg13g2_pr/rppd.sym} 2120 250 0 0 {name=RK31 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 220 0 0 {name=lk61 lab=KSEG30}
C {lab_pin.sym} 2120 280 0 0 {name=lk62 lab=KSEG31}
C {sg13g2_pr/rppd.sym} 2200 250 0 0 {name=RK32 w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 220 0 0 {name=lk63 lab=KSEG31}
C {lab_pin.sym} 2200 280 0 0 {name=lk64 lab=q3}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=CK1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=lc1 lab=KSEG1}
C {lab_pin.sym} 1000 480 0 0 {name=lc2 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 450 0 0 {name=CK2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 420 0 0 {name=lc3 lab=KSEG2}
C {lab_pin.sym} 1080 480 0 0 {name=lc4 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 450 0 0 {name=CK3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 420 0 0 {name=lc5 lab=KSEG3}
C {lab_pin.sym} 1160 480 0 0 {name=lc6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 450 0 0 {name=CK4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 420 0 0 {name=lc7 lab=KSEG4}
C {lab_pin.sym} 1240 480 0 0 {name=lc8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 450 0 0 {name=CK5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 420 0 0 {name=lc9 lab=KSEG5}
C {lab_pin.sym} 1320 480 0 0 {name=lc10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 450 0 0 {name=CK6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 420 0 0 {name=lc11 lab=KSEG6}
C {lab_pin.sym} 1400 480 0 0 {name=lc12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 450 0 0 {name=CK7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 420 0 0 {name=lc13 lab=KSEG7}
C {lab_pin.sym} 1480 480 0 0 {name=lc14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 450 0 0 {name=CK8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 420 0 0 {name=lc15 lab=KSEG8}
C {lab_pin.sym} 1560 480 0 0 {name=lc16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 450 0 0 {name=CK9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 420 0 0 {name=lc17 lab=KSEG9}
C {lab_pin.sym} 1640 480 0 0 {name=lc18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1720 450 0 0 {name=CK10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1720 420 0 0 {name=lc19 lab=KSEG10}
C {lab_pin.sym} 1720 480 0 0 {name=lc20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 450 0 0 {name=CK11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=lc21 lab=KSEG11}
C {lab_pin.sym} 1800 480 0 0 {name=lc22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 450 0 0 {name=CK12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 420 0 0 {name=lc23 lab=KSEG12}
C {lab_pin.sym} 1880 480 0 0 {name=lc24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1960 450 0 0 {name=CK13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 420 0 0 {name=lc25 lab=KSEG13}
C {lab_pin.sym} 1960 480 0 0 {name=lc26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 450 0 0 {name=CK14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 420 0 0 {name=lc27 lab=KSEG14}
C {lab_pin.sym} 2040 480 0 0 {name=lc28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2120 450 0 0 {name=CK15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=lc29 lab=KSEG15}
C {lab_pin.sym} 2120 480 0 0 {name=lc30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 450 0 0 {name=CK16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 420 0 0 {name=lc31 lab=KSEG16}
C {lab_pin.sym} 2200 480 0 0 {name=lc32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 550 0 0 {name=CK17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 520 0 0 {name=lc33 lab=KSEG17}
C {lab_pin.sym} 1000 580 0 0 {name=lc34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 550 0 0 {name=CK18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 520 0 0 {name=lc35 lab=KSEG18}
C {lab_pin.sym} 1080 580 0 0 {name=lc36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 550 0 0 {name=CK19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 520 0 0 {name=lc37 lab=KSEG19}
C {lab_pin.sym} 1160 580 0 0 {name=lc38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 550 0 0 {name=CK20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 520 0 0 {name=lc39 lab=KSEG20}
C {lab_pin.sym} 1240 580 0 0 {name=lc40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 550 0 0 {name=CK21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 520 0 0 {name=lc41 lab=KSEG21}
C {lab_pin.sym} 1320 580 0 0 {name=lc42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 550 0 0 {name=CK22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 520 0 0 {name=lc43 lab=KSEG22}
C {lab_pin.sym} 1400 580 0 0 {name=lc44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1480 550 0 0 {name=CK23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 520 0 0 {name=lc45 lab=KSEG23}
C {lab_pin.sym} 1480 580 0 0 {name=lc46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 550 0 0 {name=CK24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 520 0 0 {name=lc47 lab=KSEG24}
C {lab_pin.sym} 1560 580 0 0 {name=lc48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 550 0 0 {name=CK25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 520 0 0 {name=lc49 lab=KSEG25}
C {lab_pin.sym} 1640 580 0 0 {name=lc50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1720 550 0 0 {name=CK26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1720 520 0 0 {name=lc51 lab=KSEG26}
C {lab_pin.sym} 1720 580 0 0 {name=lc52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 550 0 0 {name=CK27 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 520 0 0 {name=lc53 lab=KSEG27}
C {lab_pin.sym} 1800 580 0 0 {name=lc54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1880 550 0 0 {name=CK28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 520 0 0 {name=lc55 lab=KSEG28}
C {lab_pin.sym} 1880 580 0 0 {name=lc56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1960 550 0 0 {name=CK29 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 520 0 0 {name=lc57 lab=KSEG29}
C {lab_pin.sym} 1960 580 0 0 {name=lc58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 550 0 0 {name=CK30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 520 0 0 {name=lc59 lab=KSEG30}
C {lab_pin.sym} 2040 580 0 0 {name=lc60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2120 550 0 0 {name=CK31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2120 520 0 0 {name=lc61 lab=KSEG31}
C {lab_pin.sym} 2120 580 0 0 {name=lc62 lab=VSS}
