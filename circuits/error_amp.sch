v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PG follows VDD above the dominant pole because the second stage is a PMOS common source from VDD.} -600 -790 0 0 0.2 0.2 {}
T {Power-down pulls x1 and x2 to VDD and NCAS and NSINK to VSS.} -600 -760 0 0 0.2 0.2 {}
T {PGB is the bias input from PG. It is a port of its own so that a loop-gain bench can open the loop at PG.} -600 -820 0 0 0.2 0.2 {}
T {Fold sinks and loads are degenerated in rppd so that their flicker noise falls well under the input pair's.} -600 -850 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MT l=8u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=PGB}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=t}

T {input pair, 1280 um2 a side for low flicker, 5 uA near weak inversion} -20 -330 0 0 0.2 0.2 {}
T {VA on the mirror-diode side} -20 -310 0 0 0.2 0.2 {}
T {The pair sits in an NWell of its own tied to t. With the well on VDD its junction carried supply ripple onto t and through the gate capacitance into VA and VB (48 dB at 10 kHz).} -20 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M1 l=4u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=VA}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=t}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=t}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=f1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=M2 l=4u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 220 -280 0 1 {name=l10 lab=t}
C {lab_pin.sym} 220 -250 0 1 {name=l11 lab=t}
C {lab_pin.sym} 220 -220 0 1 {name=l12 lab=f2}

T {NMOS cascodes, gate at NCAS holds f1 and f2 near 0.8 V} -20 -130 0 0 0.2 0.2 {}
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

T {fold sinks, 10 uA each, over 42 kOhm so gm R is near 4} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=4u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=NSINK}
C {lab_pin.sym} 20 70 0 1 {name=l22 lab=f1}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l24 lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2 l=4u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l25 lab=NSINK}
C {lab_pin.sym} 220 70 0 1 {name=l26 lab=f2}
C {lab_pin.sym} 220 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l28 lab=s2}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RN1A w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 0 280 0 0 {name=l30 lab=s1m}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RN1B w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l31 lab=s1m}
C {lab_pin.sym} 0 430 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=RN2A w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l33 lab=s2}
C {lab_pin.sym} 200 280 0 0 {name=l34 lab=s2m}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RN2B w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l35 lab=s2m}
C {lab_pin.sym} 200 430 0 0 {name=l36 lab=VSS}

T {sink reference, half a sink over twice its resistor, fed by a half-unit PG copy} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MSB l=8u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l37 lab=PGB}
C {lab_pin.sym} 420 -430 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l40 lab=NSINK}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MNSD l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l41 lab=NSINK}
C {lab_pin.sym} 420 70 0 1 {name=l42 lab=NSINK}
C {lab_pin.sym} 420 100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l44 lab=sd}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=RSD1 w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 400 280 0 0 {name=l46 lab=sd1}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RSD2 w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l47 lab=sd1}
C {lab_pin.sym} 400 430 0 0 {name=l48 lab=sd2}
C {sg13g2_pr/rppd.sym} 400 550 0 0 {name=RSD3 w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 520 0 0 {name=l49 lab=sd2}
C {lab_pin.sym} 400 580 0 0 {name=l50 lab=sd3}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RSD4 w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l51 lab=sd3}
C {lab_pin.sym} 400 730 0 0 {name=l52 lab=VSS}

T {mirror load, 5 uA over 52 kOhm} 580 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=RP1A w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -630 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 600 -570 0 0 {name=l54 lab=p1m}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=RP1B w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -530 0 0 {name=l55 lab=p1m}
C {lab_pin.sym} 600 -470 0 0 {name=l56 lab=p1}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RP2A w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 800 -570 0 0 {name=l58 lab=p2m}
C {sg13g2_pr/rppd.sym} 800 -500 0 0 {name=RP2B w=1e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -530 0 0 {name=l59 lab=p2m}
C {lab_pin.sym} 800 -470 0 0 {name=l60 lab=p2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l61 lab=x1}
C {lab_pin.sym} 620 -430 0 1 {name=l62 lab=p1}
C {lab_pin.sym} 620 -400 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l64 lab=x1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l65 lab=x1}
C {lab_pin.sym} 820 -430 0 1 {name=l66 lab=p2}
C {lab_pin.sym} 820 -400 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l68 lab=x2}

T {NCAS, 2.5 uA quarter-unit PG copy into two stacked diodes} 980 -480 0 0 0.2 0.2 {}
T {MNCD matches the cascodes' current density, so f1 and f2 sit at the VGS of MNCD2} 980 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MNC l=8u w=3.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l69 lab=PGB}
C {lab_pin.sym} 1020 -430 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1020 -400 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l72 lab=NCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -50 0 0 {name=MNCD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 0 {name=l73 lab=NCAS}
C {lab_pin.sym} 1020 -80 0 1 {name=l74 lab=NCAS}
C {lab_pin.sym} 1020 -50 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 -20 0 1 {name=l76 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MNCD2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 1020 70 0 1 {name=l78 lab=n2}
C {lab_pin.sym} 1020 100 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l80 lab=VSS}

T {second stage, 20 uA} 1180 -480 0 0 0.2 0.2 {}
T {W/L at the load's gate voltage sets 20 uA, and the current keeps the PG pole well above the loop's unity gain} 1180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MO l=4u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l81 lab=x2}
C {lab_pin.sym} 1220 -430 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l84 lab=PG}
T {20 uA sink, four times the NBIAS diode} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNO l=10u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l85 lab=NBIAS}
C {lab_pin.sym} 1220 70 0 1 {name=l86 lab=PG}
C {lab_pin.sym} 1220 100 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=l88 lab=VSS}

T {3.75 pF Miller with 65 kOhm zero} 1380 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -250 0 0 {name=RZ1 w=1e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -280 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 1400 -220 0 0 {name=l90 lab=zm}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=RZ2 w=1e-6 l=125e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l91 lab=zm}
C {lab_pin.sym} 1400 -70 0 0 {name=l92 lab=z}
C {sg13g2_pr/cap_cmim.sym} 1400 50 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 20 0 0 {name=l93 lab=z}
C {lab_pin.sym} 1400 80 0 0 {name=l94 lab=PG}

T {power-down switches, minimum length} 1580 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MPD1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l95 lab=PDN_B}
C {lab_pin.sym} 1620 -430 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1620 -400 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1620 -370 0 1 {name=l98 lab=x1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MPD2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l99 lab=PDN_B}
C {lab_pin.sym} 1820 -430 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1820 -400 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1820 -370 0 1 {name=l102 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MPD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l103 lab=PDN}
C {lab_pin.sym} 1620 70 0 1 {name=l104 lab=NCAS}
C {lab_pin.sym} 1620 100 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1620 130 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MPD4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l107 lab=PDN}
C {lab_pin.sym} 1820 70 0 1 {name=l108 lab=NSINK}
C {lab_pin.sym} 1820 100 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1820 130 0 1 {name=l110 lab=VSS}
