v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

T {capsection_c2: 11 copies of capbank_c2's plates, switched by LOW and the gated code} -400 -420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VG}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=LOW}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=L0}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=L1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=L2}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=L3}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=L4}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=LOWN}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=L0N}
C {ipin.sym} -400 0 0 0 {name=p11 lab=L1N}
C {ipin.sym} -400 30 0 0 {name=p12 lab=L2N}
C {ipin.sym} -400 60 0 0 {name=p13 lab=L3N}
C {ipin.sym} -400 90 0 0 {name=p14 lab=L4N}
C {iopin.sym} -400 120 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=68.681e-6 l=68.681e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=XF}
T {11 of the bank's fixed plate, bottom plate on the switch side} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=MSF l=0.13u w=136u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=LOW}
C {lab_pin.sym} 140 230 0 0 {name=l5 lab=XF}
C {lab_pin.sym} 140 200 0 0 {name=l6 lab=VSS}
T {twice the bank's switch width per plate over 11 and no series resistor: its on-resistance gives about 0.03 degree of lead at 100 kHz against the op-amps' 0.05 degree of lag, and INT5 kept 0.3 degree more margin at ss_hot than with the bank's resistors} 180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=MHF l=0.13u w=17u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 370 0 0 {name=l7 lab=XF}
C {lab_pin.sym} 100 400 0 0 {name=l8 lab=LOWN}
C {lab_pin.sym} 140 430 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 140 400 0 0 {name=l10 lab=VSS}
T {holds the idle plates at OUT} 180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CXF model=cparasitic C=389.763f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l11 lab=XF}
C {lab_pin.sym} 0 430 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=11.785e-6 l=11.785e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=X0}
T {unit 1} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MS0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l15 lab=VG}
C {lab_pin.sym} 500 200 0 0 {name=l16 lab=L0}
C {lab_pin.sym} 540 230 0 0 {name=l17 lab=X0}
C {lab_pin.sym} 540 200 0 0 {name=l18 lab=VSS}
T {twice the bank's switch} 580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l19 lab=X0}
C {lab_pin.sym} 500 400 0 0 {name=l20 lab=L0N}
C {lab_pin.sym} 540 430 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 540 400 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CX0 model=cparasitic C=22.561f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l23 lab=X0}
C {lab_pin.sym} 400 430 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=16.689e-6 l=16.689e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=X1}
T {unit 2} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MS1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l27 lab=VG}
C {lab_pin.sym} 900 200 0 0 {name=l28 lab=L1}
C {lab_pin.sym} 940 230 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l31 lab=X1}
C {lab_pin.sym} 900 400 0 0 {name=l32 lab=L1N}
C {lab_pin.sym} 940 430 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 940 400 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CX1 model=cparasitic C=34.122f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 800 430 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=23.624e-6 l=23.624e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 1200 30 0 0 {name=l38 lab=X2}
T {unit 4} 1260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=MS2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l39 lab=VG}
C {lab_pin.sym} 1300 200 0 0 {name=l40 lab=L2}
C {lab_pin.sym} 1340 230 0 0 {name=l41 lab=X2}
C {lab_pin.sym} 1340 200 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l43 lab=X2}
C {lab_pin.sym} 1300 400 0 0 {name=l44 lab=L2N}
C {lab_pin.sym} 1340 430 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1340 400 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CX2 model=cparasitic C=57.255f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l47 lab=X2}
C {lab_pin.sym} 1200 430 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4 model=cap_cmim w=33.432e-6 l=33.432e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 1600 30 0 0 {name=l50 lab=X3}
T {unit 8} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 200 0 0 {name=MS3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 170 0 0 {name=l51 lab=VG}
C {lab_pin.sym} 1700 200 0 0 {name=l52 lab=L3}
C {lab_pin.sym} 1740 230 0 0 {name=l53 lab=X3}
C {lab_pin.sym} 1740 200 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=MH3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 370 0 0 {name=l55 lab=X3}
C {lab_pin.sym} 1700 400 0 0 {name=l56 lab=L3N}
C {lab_pin.sym} 1740 430 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 1740 400 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=CX3 model=cparasitic C=103.499f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l59 lab=X3}
C {lab_pin.sym} 1600 430 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C5 model=cap_cmim w=47.301e-6 l=47.301e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 2000 30 0 0 {name=l62 lab=X4}
T {unit 16} 2060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=MS4 l=0.13u w=64u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 2100 200 0 0 {name=l64 lab=L4}
C {lab_pin.sym} 2140 230 0 0 {name=l65 lab=X4}
C {lab_pin.sym} 2140 200 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 400 0 0 {name=MH4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 370 0 0 {name=l67 lab=X4}
C {lab_pin.sym} 2100 400 0 0 {name=l68 lab=L4N}
C {lab_pin.sym} 2140 430 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 2140 400 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CX4 model=cparasitic C=195.998f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l71 lab=X4}
C {lab_pin.sym} 2000 430 0 0 {name=l72 lab=VSS}
T {wire loads, 300 um to the bank} -400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l73 lab=VG}
C {lab_pin.sym} -400 430 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -300 370 0 0 {name=l75 lab=OUT}
C {lab_pin.sym} -300 430 0 0 {name=l76 lab=VSS}
