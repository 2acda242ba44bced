v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {capbank_c1: 13.69 pF bank at value 1.0} -400 -420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VG}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=B0}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=B1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=B2}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=B3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=B4}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=B0N}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=B1N}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=B2N}
C {ipin.sym} -400 0 0 0 {name=p11 lab=B3N}
C {ipin.sym} -400 30 0 0 {name=p12 lab=B4N}
C {iopin.sym} -400 60 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R0 w=4e-6 l=2.228e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=NF}
T {161.917 Ohm, 100 MHz zero} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=80.897e-6 l=80.897e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=NF}
T {fixed 0.718 C, so that R and C at +-15% stay in range in both modes} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CP0 model=cparasitic C=49.147f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=NF}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R1 w=0.5e-6 l=9.382e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 400 -170 0 0 {name=l8 lab=N0}
T {4904.045 Ohm with switch} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=13.889e-6 l=13.889e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=X0}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=N0}
T {unit 1} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MS0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 500 200 0 0 {name=l12 lab=B0}
C {lab_pin.sym} 540 230 0 0 {name=l13 lab=X0}
C {lab_pin.sym} 540 200 0 0 {name=l14 lab=VSS}
T {under a third of its share at ss_cold} 580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l15 lab=X0}
C {lab_pin.sym} 500 400 0 0 {name=l16 lab=B0N}
C {lab_pin.sym} 540 430 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 540 400 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CX0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l19 lab=X0}
C {lab_pin.sym} 400 430 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=CN0 model=cparasitic C=2.458f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l21 lab=N0}
C {lab_pin.sym} 400 630 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R2 w=0.5e-6 l=4.553e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 800 -170 0 0 {name=l24 lab=N1}
T {2452.022 Ohm with switch} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=19.665e-6 l=19.665e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=N1}
T {unit 2} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MS1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l27 lab=VG}
C {lab_pin.sym} 900 200 0 0 {name=l28 lab=B1}
C {lab_pin.sym} 940 230 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=VSS}
T {under a third of its share at ss_cold} 980 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=MH1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l31 lab=X1}
C {lab_pin.sym} 900 400 0 0 {name=l32 lab=B1N}
C {lab_pin.sym} 940 430 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 940 400 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CX1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 800 430 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CN1 model=cparasitic C=3.916f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=N1}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R3 w=0.5e-6 l=2.139e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1200 -170 0 0 {name=l40 lab=N2}
T {1226.011 Ohm with switch} 1260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=27.832e-6 l=27.832e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=X2}
C {lab_pin.sym} 1200 30 0 0 {name=l42 lab=N2}
T {unit 4} 1260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=MS2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l43 lab=VG}
C {lab_pin.sym} 1300 200 0 0 {name=l44 lab=B2}
C {lab_pin.sym} 1340 230 0 0 {name=l45 lab=X2}
C {lab_pin.sym} 1340 200 0 0 {name=l46 lab=VSS}
T {under a third of its share at ss_cold} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MH2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l47 lab=X2}
C {lab_pin.sym} 1300 400 0 0 {name=l48 lab=B2N}
C {lab_pin.sym} 1340 430 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 1340 400 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CX2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l51 lab=X2}
C {lab_pin.sym} 1200 430 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CN2 model=cparasitic C=6.832f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l53 lab=N2}
C {lab_pin.sym} 1200 630 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=R4 w=1e-6 l=2.114e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 1600 -170 0 0 {name=l56 lab=N3}
T {613.006 Ohm with switch} 1660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4 model=cap_cmim w=39.383e-6 l=39.383e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l57 lab=X3}
C {lab_pin.sym} 1600 30 0 0 {name=l58 lab=N3}
T {unit 8} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 200 0 0 {name=MS3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 170 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 1700 200 0 0 {name=l60 lab=B3}
C {lab_pin.sym} 1740 230 0 0 {name=l61 lab=X3}
C {lab_pin.sym} 1740 200 0 0 {name=l62 lab=VSS}
T {under a third of its share at ss_cold} 1780 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=MH3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 370 0 0 {name=l63 lab=X3}
C {lab_pin.sym} 1700 400 0 0 {name=l64 lab=B3N}
C {lab_pin.sym} 1740 430 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1740 400 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=CX3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l67 lab=X3}
C {lab_pin.sym} 1600 430 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CN3 model=cparasitic C=12.664f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l69 lab=N3}
C {lab_pin.sym} 1600 630 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=R5 w=2e-6 l=2.101e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l71 lab=OUT}
C {lab_pin.sym} 2000 -170 0 0 {name=l72 lab=N4}
T {306.503 Ohm with switch} 2060 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C5 model=cap_cmim w=55.717e-6 l=55.717e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l73 lab=X4}
C {lab_pin.sym} 2000 30 0 0 {name=l74 lab=N4}
T {unit 16} 2060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=MS4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 0 {name=l75 lab=VG}
C {lab_pin.sym} 2100 200 0 0 {name=l76 lab=B4}
C {lab_pin.sym} 2140 230 0 0 {name=l77 lab=X4}
C {lab_pin.sym} 2140 200 0 0 {name=l78 lab=VSS}
T {under a third of its share at ss_cold} 2180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 400 0 0 {name=MH4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 370 0 0 {name=l79 lab=X4}
C {lab_pin.sym} 2100 400 0 0 {name=l80 lab=B4N}
C {lab_pin.sym} 2140 430 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 2140 400 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CX4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l83 lab=X4}
C {lab_pin.sym} 2000 430 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=CN4 model=cparasitic C=24.328f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l85 lab=N4}
C {lab_pin.sym} 2000 630 0 0 {name=l86 lab=VSS}
T {wire loads} -400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -400 270 0 0 {name=l87 lab=VG}
C {lab_pin.sym} -400 330 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l89 lab=OUT}
C {lab_pin.sym} -300 330 0 0 {name=l90 lab=VSS}
