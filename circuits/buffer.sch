v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -420 0 0 0.4 0.4 {}
T {1:1 copy of IBIAS into the PMOS diode, tail 2x, output source 5x} -40 -380 0 0 0.2 0.2 {}
T {long L for mirror accuracy} -40 260 0 0 0.2 0.2 {}
T {INPUT PAIR} 700 -420 0 0 0.4 0.4 {}
T {80u/2u in moderate inversion for about 20 nV/rtHz} 700 -380 0 0 0.2 0.2 {}
T {load at the density of MN3, so X sits at Y and the systematic offset stays near zero} 700 260 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 440 -40 0 0 0.4 0.4 {}
T {RZ about 18 kOhm puts the zero near the output pole at 20 pF} 1200 -120 0 0 0.2 0.2 {}
T {CC 6.5 pF: loop crossing 1.24 MHz, 71.6 deg at tt, 20 pF, 2.0 V range; 5.4 pF gave 57 deg at fast process cold (loop_buffer)} 1200 -90 0 0 0.2 0.2 {}
T {POWER-DOWN} -40 420 0 0 0.4 0.4 {}
T {minimum length, MS3 twice as wide to discharge VREF and its load} -40 460 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=VBG}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p5 lab=VREF}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=PDN}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=PDN_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 200 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l5 lab=PBIAS}
C {lab_pin.sym} 230 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 270 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 270 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=PBIAS}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -200 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 230 -200 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 270 -170 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 270 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MP3 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -200 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 730 -200 0 0 {name=l22 lab=VBG}
C {lab_pin.sym} 770 -170 0 1 {name=l23 lab=X}
C {lab_pin.sym} 770 -200 0 1 {name=l24 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M3 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=M4 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l33 lab=X}
C {lab_pin.sym} 730 200 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 770 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MN3 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l37 lab=VREF}
C {lab_pin.sym} 480 200 0 0 {name=l38 lab=X}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=RZ w=2e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l41 lab=X}
C {lab_pin.sym} 1250 30 0 0 {name=l42 lab=CM}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CC model=cap_cmim w=66.0e-6 l=66.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l43 lab=CM}
C {lab_pin.sym} 1400 30 0 0 {name=l44 lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=IBIAS}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=PDN}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 500 0 0 {name=MS2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 230 500 0 0 {name=l50 lab=PDN_B}
C {lab_pin.sym} 270 530 0 1 {name=l51 lab=PBIAS}
C {lab_pin.sym} 270 500 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l53 lab=VREF}
C {lab_pin.sym} 480 500 0 0 {name=l54 lab=PDN}
C {lab_pin.sym} 520 530 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l56 lab=VSS}
T {OUTPUT CLAMP} 1500 -420 0 0 0.4 0.4 {}
T {MC holds X a little under its working level while VREF slews up or VDD dips, so MN3 recovers at once} 1500 -380 0 0 0.2 0.2 {}
T {MR1 is a long replica of MN3, MR2 the follower MC at its own density, both from 1.25 uA of MP4} 1500 -350 0 0 0.2 0.2 {}
T {MR1 7u long sets the clamp level: at 4u, VREF peaked 5.8% over after a supply dip with 2 pF (tt); at 7u VREF moves 0.7 mV at fast, 85 C} 1500 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l102 lab=PBIAS}
C {lab_pin.sym} 1520 -170 0 1 {name=l103 lab=VCL}
C {lab_pin.sym} 1520 -200 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MR2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l105 lab=VCL}
C {lab_pin.sym} 1480 100 0 0 {name=l106 lab=VCL}
C {lab_pin.sym} 1520 130 0 1 {name=l107 lab=VR}
C {lab_pin.sym} 1520 100 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MR1 l=7u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l109 lab=VR}
C {lab_pin.sym} 1480 300 0 0 {name=l110 lab=VR}
C {lab_pin.sym} 1520 330 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 100 0 0 {name=MC l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 70 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1730 100 0 0 {name=l114 lab=VCL}
C {lab_pin.sym} 1770 130 0 1 {name=l115 lab=X}
C {lab_pin.sym} 1770 100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 500 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 1 {name=l117 lab=VCL}
C {lab_pin.sym} 1730 500 0 0 {name=l118 lab=PDN}
C {lab_pin.sym} 1770 530 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1770 500 0 1 {name=l120 lab=VSS}
