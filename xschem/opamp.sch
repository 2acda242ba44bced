v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp with CMFB} -300 -520 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -250 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=VCM}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=IBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MB l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=IBN}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {bias diode} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MT l=0.5u w=240u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VDD}
T {tail, 30x} 160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M1 l=0.5u w=340u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=TAIL}
T {area for 1/f} 360 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M2 l=0.5u w=340u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=TAIL}
T {area for 1/f} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M3 l=1u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l17 lab=XP}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=VCMC}
C {lab_pin.sym} 820 -270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=VSS}
T {long for noise} 760 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M4 l=1u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=VCMC}
C {lab_pin.sym} 1020 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l24 lab=VSS}
T {long for noise} 960 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M5 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l25 lab=DP}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 lab=XP}
C {lab_pin.sym} 1220 -270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 -300 0 0 {name=l28 lab=VSS}
T {gm2 for PM} 1160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M6 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 1380 -300 0 0 {name=l30 lab=XN}
C {lab_pin.sym} 1420 -270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 -300 0 0 {name=l32 lab=VSS}
T {gm2 for PM} 1360 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M7 l=0.5u w=200u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=IBN}
C {lab_pin.sym} 20 -70 0 0 {name=l35 lab=DP}
C {lab_pin.sym} 20 -100 0 0 {name=l36 lab=VDD}
T {25x} -40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M8 l=0.5u w=200u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l38 lab=IBN}
C {lab_pin.sym} 220 -70 0 0 {name=l39 lab=DN}
C {lab_pin.sym} 220 -100 0 0 {name=l40 lab=VDD}
T {25x} 160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M9 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l42 lab=IBN}
C {lab_pin.sym} 420 -70 0 0 {name=l43 lab=CMT}
C {lab_pin.sym} 420 -100 0 0 {name=l44 lab=VDD}
T {CMFB tail, 3x} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M10 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l45 lab=CMT}
C {lab_pin.sym} 580 -100 0 0 {name=l46 lab=VCMS}
C {lab_pin.sym} 620 -70 0 0 {name=l47 lab=VCMC}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=CMT}
T {CMFB pair, small input cap} 560 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M11 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l49 lab=CMT}
C {lab_pin.sym} 780 -100 0 0 {name=l50 lab=VCM}
C {lab_pin.sym} 820 -70 0 0 {name=l51 lab=CMD}
C {lab_pin.sym} 820 -100 0 0 {name=l52 lab=CMT}
T {matches M10} 760 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M12 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l53 lab=VCMC}
C {lab_pin.sym} 980 -100 0 0 {name=l54 lab=VCMC}
C {lab_pin.sym} 1020 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l56 lab=VSS}
T {1/10 of M3} 960 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M13 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l57 lab=CMD}
C {lab_pin.sym} 1180 -100 0 0 {name=l58 lab=CMD}
C {lab_pin.sym} 1220 -70 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l60 lab=VSS}
T {balance} 1160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -100 0 0 {name=R1 w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -130 0 0 {name=l61 lab=QP}
C {lab_pin.sym} 1440 -70 0 0 {name=l62 lab=VCMS}
T {100k sense} 1400 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 100 0 0 {name=R2 w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 70 0 0 {name=l63 lab=QN}
C {lab_pin.sym} 40 130 0 0 {name=l64 lab=VCMS}
T {100k sense} 0 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l65 lab=QP}
C {lab_pin.sym} 240 130 0 0 {name=l66 lab=VCMS}
T {sense zero} 200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 100 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l67 lab=QN}
C {lab_pin.sym} 440 130 0 0 {name=l68 lab=VCMS}
T {sense zero} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 100 0 0 {name=C3 model=cap_cmim w=46.8u l=46.8u m=1 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l69 lab=DP}
C {lab_pin.sym} 640 130 0 0 {name=l70 lab=ZP}
T {Miller, 125 MHz GBW at tt} 600 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 100 0 0 {name=C4 model=cap_cmim w=46.8u l=46.8u m=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l71 lab=DN}
C {lab_pin.sym} 840 130 0 0 {name=l72 lab=ZN}
T {Miller, 125 MHz GBW at tt} 800 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 100 0 0 {name=R3 w=2u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 70 0 0 {name=l73 lab=ZP}
C {lab_pin.sym} 1040 130 0 0 {name=l74 lab=XP}
T {nulling} 1000 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=R4 w=2u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 0 {name=l75 lab=ZN}
C {lab_pin.sym} 1240 130 0 0 {name=l76 lab=XN}
T {nulling} 1200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 100 0 0 {name=R5 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 70 0 0 {name=l77 lab=DP}
C {lab_pin.sym} 1440 130 0 0 {name=l78 lab=QP}
T {loop probe} 1400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 300 0 0 {name=R6 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 270 0 0 {name=l79 lab=DN}
C {lab_pin.sym} 40 330 0 0 {name=l80 lab=QN}
T {loop probe} 0 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=R7 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l81 lab=QP}
C {lab_pin.sym} 240 330 0 0 {name=l82 lab=OUTP}
T {pin strap, wide for low R} 200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=R8 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 270 0 0 {name=l83 lab=QN}
C {lab_pin.sym} 440 330 0 0 {name=l84 lab=OUTN}
T {pin strap, wide for low R} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 300 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l85 lab=XP}
C {lab_pin.sym} 640 330 0 0 {name=l86 lab=VSS}
T {wire} 600 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 300 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l87 lab=XN}
C {lab_pin.sym} 840 330 0 0 {name=l88 lab=VSS}
T {wire} 800 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 300 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1040 270 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 1040 330 0 0 {name=l90 lab=VSS}
T {wire} 1000 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 300 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1240 270 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 1240 330 0 0 {name=l92 lab=VSS}
T {wire} 1200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 300 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=l93 lab=TAIL}
C {lab_pin.sym} 1440 330 0 0 {name=l94 lab=VSS}
T {wire} 1400 345 0 0 0.2 0.2 {}
