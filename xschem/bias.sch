v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -300 -520 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=RBOFF}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=IB1}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=IB2}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=IB3}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=IB4}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=IB5}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=IBR}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=IBC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {input pair density} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=VR}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=VN}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VR}
T {K = 4} 160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 -300 0 0 {name=R1 w=1u l=27.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 440 -270 0 0 {name=l10 lab=VR}
T {sets gm, 10 uA at tt} 400 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l11 lab=VP}
C {lab_pin.sym} 580 -300 0 0 {name=l12 lab=VN}
C {lab_pin.sym} 620 -270 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l14 lab=VSS}
T {long for ratio} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l15 lab=VN}
C {lab_pin.sym} 780 -300 0 0 {name=l16 lab=VN}
C {lab_pin.sym} 820 -270 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 820 -300 0 0 {name=l18 lab=VSS}
T {long for ratio} 760 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l19 lab=IB1}
C {lab_pin.sym} 980 -300 0 0 {name=l20 lab=VN}
C {lab_pin.sym} 1020 -270 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l22 lab=VSS}
T {1:1} 960 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M6 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l23 lab=IB2}
C {lab_pin.sym} 1180 -300 0 0 {name=l24 lab=VN}
C {lab_pin.sym} 1220 -270 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1220 -300 0 0 {name=l26 lab=VSS}
T {1:1} 1160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l27 lab=IB3}
C {lab_pin.sym} 1380 -300 0 0 {name=l28 lab=VN}
C {lab_pin.sym} 1420 -270 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1420 -300 0 0 {name=l30 lab=VSS}
T {1:1} 1360 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l31 lab=IB4}
C {lab_pin.sym} -20 -100 0 0 {name=l32 lab=VN}
C {lab_pin.sym} 20 -70 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l34 lab=VSS}
T {1:1} -40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l35 lab=IB5}
C {lab_pin.sym} 180 -100 0 0 {name=l36 lab=VN}
C {lab_pin.sym} 220 -70 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l38 lab=VSS}
T {1:1} 160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M10 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l39 lab=RD}
C {lab_pin.sym} 380 -100 0 0 {name=l40 lab=VN}
C {lab_pin.sym} 420 -70 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l42 lab=VSS}
T {1:1} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l43 lab=IBR}
C {lab_pin.sym} 580 -100 0 0 {name=l44 lab=RON}
C {lab_pin.sym} 620 -70 0 0 {name=l45 lab=RD}
C {lab_pin.sym} 620 -100 0 0 {name=l46 lab=VSS}
T {replica off} 560 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l48 lab=RBOFF}
C {lab_pin.sym} 820 -70 0 0 {name=l49 lab=RON}
C {lab_pin.sym} 820 -100 0 0 {name=l50 lab=VDD}
T {static inverter, minimum} 760 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l51 lab=RON}
C {lab_pin.sym} 980 -100 0 0 {name=l52 lab=RBOFF}
C {lab_pin.sym} 1020 -70 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l54 lab=VSS}
T {static inverter, minimum} 960 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M14 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1220 -70 0 0 {name=l57 lab=SU}
C {lab_pin.sym} 1220 -100 0 0 {name=l58 lab=VDD}
T {weak pull-up} 1160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M15 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l59 lab=SU}
C {lab_pin.sym} 1380 -100 0 0 {name=l60 lab=VN}
C {lab_pin.sym} 1420 -70 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l62 lab=VSS}
T {run sense, beats M14} 1360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l63 lab=VP}
C {lab_pin.sym} -20 100 0 0 {name=l64 lab=SU}
C {lab_pin.sym} 20 130 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l66 lab=VSS}
T {start-up kick} -40 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 100 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l67 lab=VN}
C {lab_pin.sym} 240 130 0 0 {name=l68 lab=VSS}
T {wire} 200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 100 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l69 lab=VP}
C {lab_pin.sym} 440 130 0 0 {name=l70 lab=VSS}
T {wire} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l71 lab=VR}
C {lab_pin.sym} 640 130 0 0 {name=l72 lab=VSS}
T {wire} 600 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M17 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l73 lab=CS}
C {lab_pin.sym} 780 100 0 0 {name=l74 lab=VN}
C {lab_pin.sym} 820 130 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l76 lab=VSS}
T {1:1, sense current} 760 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l77 lab=CG}
C {lab_pin.sym} 980 100 0 0 {name=l78 lab=RON}
C {lab_pin.sym} 1020 130 0 0 {name=l79 lab=CS}
C {lab_pin.sym} 1020 100 0 0 {name=l80 lab=VSS}
T {comparators off} 960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M19 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l82 lab=CR}
C {lab_pin.sym} 1220 130 0 0 {name=l83 lab=CG}
C {lab_pin.sym} 1220 100 0 0 {name=l84 lab=VDD}
T {current density of the comparator input pairs} 1160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=M20 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l85 lab=CR}
C {lab_pin.sym} 1380 100 0 0 {name=l86 lab=CG}
C {lab_pin.sym} 1420 130 0 0 {name=l87 lab=CD}
C {lab_pin.sym} 1420 100 0 0 {name=l88 lab=CR}
T {own well for headroom at CG} 1360 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M21 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l89 lab=CD}
C {lab_pin.sym} -20 300 0 0 {name=l90 lab=CD}
C {lab_pin.sym} 20 330 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l92 lab=VSS}
T {long for ratio} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M22 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l93 lab=IBC}
C {lab_pin.sym} 180 300 0 0 {name=l94 lab=CD}
C {lab_pin.sym} 220 330 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l96 lab=VSS}
T {1:1, comparator preamplifiers} 160 345 0 0 0.2 0.2 {}
T {Comparator bias: the load drop of each preamplifier stage follows the input pairs' VSG} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l98 lab=RON}
C {lab_pin.sym} 420 330 0 0 {name=l99 lab=CG}
C {lab_pin.sym} 420 300 0 0 {name=l100 lab=VDD}
T {holds the loop off} 360 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R2 w=1e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 600 330 0 0 {name=l102 lab=CR}
T {VSG of M19 across it, 10 uA at tt} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l103 lab=CG}
C {lab_pin.sym} 800 330 0 0 {name=l104 lab=VSS}
T {wire} 760 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l105 lab=CR}
C {lab_pin.sym} 1000 330 0 0 {name=l106 lab=VSS}
T {wire} 960 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l107 lab=CD}
C {lab_pin.sym} 1200 330 0 0 {name=l108 lab=VSS}
T {wire} 1160 345 0 0 0.2 0.2 {}
