v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp with CMFB} -420 -900 0 0 0.5 0.5 {}
T {first stage: PMOS pair, NMOS loads shared with the CMFB} -420 -860 0 0 0.25 0.25 {}
T {second stage and output straps} 660 -860 0 0 0.25 0.25 {}
T {common-mode sense and CMFB} 1300 -860 0 0 0.25 0.25 {}
C {iopin.sym} -420 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -420 120 0 1 {name=p2 lab=VSS}
C {ipin.sym} -80 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} 380 -560 0 1 {name=p4 lab=INN}
C {opin.sym} 780 -220 1 0 {name=p5 lab=OUTP}
C {opin.sym} 980 -220 1 0 {name=p6 lab=OUTN}
C {lab_pin.sym} 1900 -560 0 1 {name=l40 lab=VCMX}
C {ipin.sym} 2400 -560 0 1 {name=p7 lab=VCM}
C {iopin.sym} -420 -660 0 1 {name=p8 lab=IBN}
N -420 -800 1860 -800 {lab=VDD}
N -420 120 1860 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -720 0 0 {name=MB l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, IB} -410 -760 0 0 0.2 0.2 {}
N -300 -750 -300 -800 {lab=VDD}
N -300 -720 -300 -750 {lab=VDD}
N -420 -660 -340 -660 {lab=IBN}
N -340 -720 -340 -660 {lab=IBN}
N -340 -660 -300 -660 {lab=IBN}
N -300 -690 -300 -660 {lab=IBN}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -720 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB/4, lifts a starved XP} -150 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -720 0 0 {name=l1 lab=IBN}
N -160 -750 -160 -800 {lab=VDD}
N -160 -720 -160 -750 {lab=VDD}
N -160 -690 -160 -170 {lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -720 0 0 {name=MT l=0.5u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 32 x IB} 130 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -720 0 0 {name=l2 lab=IBN}
N 120 -750 120 -800 {lab=VDD}
N 120 -720 120 -750 {lab=VDD}
N 120 -690 120 -640 {lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -720 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB/4, lifts a starved XN} 470 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -720 0 0 {name=l3 lab=IBN}
N 460 -750 460 -800 {lab=VDD}
N 460 -720 460 -750 {lab=VDD}
N 460 -690 460 -150 {lab=XN}
N 20 -640 120 -640 {lab=TAIL}
N 120 -640 180 -640 {lab=TAIL}
N 180 -640 280 -640 {lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M1 l=0.5u w=340u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {area for 1/f and offset} -110 -520 0 0 0.2 0.2 {}
N 20 -640 20 -590 {lab=TAIL}
N 20 -560 20 -590 {lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=M15 l=0.5u w=17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one pair finger} 40 -500 0 0 0.2 0.2 {}
N 120 -640 120 -590 {lab=TAIL}
N 120 -560 120 -590 {lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 1 {name=M16 l=0.5u w=17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one pair finger} 170 -500 0 0 0.2 0.2 {}
N 180 -640 180 -590 {lab=TAIL}
N 180 -560 180 -590 {lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 1 {name=M2 l=0.5u w=340u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {area for 1/f and offset} 290 -520 0 0 0.2 0.2 {}
N 280 -640 280 -590 {lab=TAIL}
N 280 -560 280 -590 {lab=TAIL}
N -80 -560 -20 -560 {lab=INP}
N -20 -560 -20 -620 {lab=INP}
N -20 -620 80 -620 {lab=INP}
N 80 -620 80 -560 {lab=INP}
N 320 -560 380 -560 {lab=INN}
N 320 -560 320 -620 {lab=INN}
N 320 -620 220 -620 {lab=INN}
N 220 -620 220 -560 {lab=INN}
N 120 -530 120 -480 {lab=VBL}
N 180 -530 180 -480 {lab=VBL}
N 120 -480 150 -480 {lab=VBL}
N 150 -480 180 -480 {lab=VBL}
N 150 -480 150 -110 {lab=VBL}
N 20 -530 20 -170 {lab=XP}
N 20 -170 20 -110 {lab=XP}
N 280 -530 280 -150 {lab=XN}
N 280 -150 280 -110 {lab=XN}
N -160 -170 -120 -170 {lab=XP}
N -120 -170 20 -170 {lab=XP}
N 20 -170 590 -170 {lab=XP}
N 590 -170 680 -170 {lab=XP}
N 280 -150 420 -150 {lab=XN}
N 420 -150 460 -150 {lab=XN}
N 460 -150 880 -150 {lab=XN}
N 880 -150 1130 -150 {lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -80 0 0 {name=M3C l=2u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 x M12} -110 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -80 0 0 {name=l4 lab=VCMC}
N -120 -170 -120 -110 {lab=XP}
N -120 -80 -120 -50 {lab=VSS}
N -120 -50 -120 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M3 l=3u w=42u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 x M14 in 3.5 um fingers, long for offset} -330 10 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -80 0 0 {name=l5 lab=VBL}
N 20 -80 20 -50 {lab=VSS}
N 20 -50 20 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -80 0 0 {name=M14 l=3u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VBL diode} 160 -40 0 0 0.2 0.2 {}
N 110 -80 110 -140 {lab=VBL}
N 110 -140 150 -140 {lab=VBL}
N 150 -80 150 -50 {lab=VSS}
N 150 -50 150 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 1 {name=M4 l=3u w=42u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 x M14 in 3.5 um fingers, long for offset} 230 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -80 0 1 {name=l6 lab=VBL}
N 280 -80 280 -50 {lab=VSS}
N 280 -50 280 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -80 0 1 {name=M4C l=2u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 x M12} 470 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -80 0 1 {name=l7 lab=VCMC}
N 420 -150 420 -110 {lab=XN}
N 420 -80 420 -50 {lab=VSS}
N 420 -50 420 120 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -420 0 0 {name=C3A model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -420 0 0 {name=C3B model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -420 0 0 {name=C3C model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 -420 0 0 {name=C3D model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
T {Miller, 1/4 each} 520 -500 0 0 0.2 0.2 {}
N 500 -450 560 -450 {lab=DP}
N 560 -450 620 -450 {lab=DP}
N 620 -450 680 -450 {lab=DP}
N 680 -450 720 -450 {lab=DP}
N 500 -390 560 -390 {lab=ZP}
N 560 -390 590 -390 {lab=ZP}
N 590 -390 620 -390 {lab=ZP}
N 620 -390 680 -390 {lab=ZP}
C {sg13g2_pr/rppd.sym} 590 -330 0 0 {name=R3 w=2u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling} 600 -310 0 0 0.2 0.2 {}
N 590 -390 590 -360 {lab=ZP}
N 590 -300 590 -170 {lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 0 {name=M7 l=0.5u w=200u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 x IB} 730 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -720 0 0 {name=l8 lab=IBN}
N 720 -750 720 -800 {lab=VDD}
N 720 -720 720 -750 {lab=VDD}
N 720 -690 720 -110 {lab=DP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=M5 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm2 for PM} 730 -40 0 0 0.2 0.2 {}
N 680 -170 680 -80 {lab=XP}
N 720 -80 720 -50 {lab=VSS}
N 720 -50 720 120 {lab=VSS}
N 720 -450 780 -450 {lab=DP}
N 780 -450 780 -420 {lab=DP}
C {sg13g2_pr/rppd.sym} 780 -390 0 0 {name=R5 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {loop probe} 800 -380 0 0 0.2 0.2 {}
N 780 -360 780 -340 {lab=QP}
N 780 -340 780 -320 {lab=QP}
N 780 -340 820 -340 {lab=QP}
C {lab_pin.sym} 820 -340 0 1 {name=l9 lab=QP}
C {sg13g2_pr/rppd.sym} 780 -290 0 0 {name=R7 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {pin strap} 800 -270 0 0 0.2 0.2 {}
N 780 -260 780 -220 {lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -720 0 0 {name=M8 l=0.5u w=200u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 x IB} 930 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -720 0 0 {name=l10 lab=IBN}
N 920 -750 920 -800 {lab=VDD}
N 920 -720 920 -750 {lab=VDD}
N 920 -690 920 -110 {lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M6 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm2 for PM} 930 -40 0 0 0.2 0.2 {}
N 880 -150 880 -80 {lab=XN}
N 920 -80 920 -50 {lab=VSS}
N 920 -50 920 120 {lab=VSS}
N 920 -450 980 -450 {lab=DN}
N 980 -450 1040 -450 {lab=DN}
N 1040 -450 1100 -450 {lab=DN}
N 1100 -450 1160 -450 {lab=DN}
N 1160 -450 1220 -450 {lab=DN}
N 980 -450 980 -420 {lab=DN}
C {sg13g2_pr/rppd.sym} 980 -390 0 0 {name=R6 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {loop probe} 1000 -380 0 0 0.2 0.2 {}
N 980 -360 980 -340 {lab=QN}
N 980 -340 980 -320 {lab=QN}
N 980 -340 1020 -340 {lab=QN}
C {lab_pin.sym} 1020 -340 0 1 {name=l11 lab=QN}
C {sg13g2_pr/rppd.sym} 980 -290 0 0 {name=R8 w=20u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {pin strap} 1000 -270 0 0 0.2 0.2 {}
N 980 -260 980 -220 {lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1040 -420 0 0 {name=C4A model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -420 0 0 {name=C4B model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -420 0 0 {name=C4C model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1220 -420 0 0 {name=C4D model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
T {Miller, 1/4 each} 1060 -500 0 0 0.2 0.2 {}
N 1040 -390 1100 -390 {lab=ZN}
N 1100 -390 1130 -390 {lab=ZN}
N 1130 -390 1160 -390 {lab=ZN}
N 1160 -390 1220 -390 {lab=ZN}
C {sg13g2_pr/rppd.sym} 1130 -330 0 0 {name=R4 w=2u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling} 1140 -310 0 0 0.2 0.2 {}
N 1130 -390 1130 -360 {lab=ZN}
N 1130 -300 1130 -150 {lab=XN}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=C1 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
T {sense zero} 1230 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 -300 0 0 {name=R1 w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {100k sense} 1320 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -300 0 0 {name=R2 w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {100k sense} 1410 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -300 0 0 {name=C2 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
T {sense zero} 1490 -230 0 0 0.2 0.2 {}
N 1300 -330 1300 -360 {lab=QP}
N 1300 -360 1360 -360 {lab=QP}
N 1360 -360 1360 -330 {lab=QP}
C {lab_pin.sym} 1300 -360 0 0 {name=l12 lab=QP}
N 1420 -330 1420 -360 {lab=QN}
N 1420 -360 1480 -360 {lab=QN}
N 1480 -360 1480 -330 {lab=QN}
C {lab_pin.sym} 1480 -360 0 1 {name=l13 lab=QN}
N 1300 -270 1300 -240 {lab=VCMS}
N 1360 -270 1360 -240 {lab=VCMS}
N 1420 -270 1420 -240 {lab=VCMS}
N 1480 -270 1480 -240 {lab=VCMS}
N 1300 -240 1360 -240 {lab=VCMS}
N 1360 -240 1390 -240 {lab=VCMS}
N 1390 -240 1420 -240 {lab=VCMS}
N 1420 -240 1480 -240 {lab=VCMS}
N 1390 -240 1390 -560 {lab=VCMS}
N 1390 -560 1580 -560 {lab=VCMS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -720 0 0 {name=M9 l=0.5u w=26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CMFB tail, 3.25 x IB} 1730 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -720 0 0 {name=l14 lab=IBN}
N 1720 -750 1720 -800 {lab=VDD}
N 1720 -720 1720 -750 {lab=VDD}
N 1720 -690 1720 -640 {lab=CMT}
N 1620 -640 1720 -640 {lab=CMT}
N 1720 -640 1800 -640 {lab=CMT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=M10 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small input cap} 1480 -520 0 0 0.2 0.2 {}
N 1620 -640 1620 -590 {lab=CMT}
N 1620 -560 1620 -590 {lab=CMT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -560 0 1 {name=M11 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M10} 1830 -520 0 0 0.2 0.2 {}
N 1800 -640 1800 -590 {lab=CMT}
N 1800 -560 1800 -590 {lab=CMT}
N 1840 -560 1900 -560 {lab=VCMX}
N 1620 -530 1620 -140 {lab=VCMC}
N 1620 -140 1620 -110 {lab=VCMC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=M12 l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CMFB diode} 1630 -40 0 0 0.2 0.2 {}
N 1580 -80 1580 -140 {lab=VCMC}
N 1580 -140 1620 -140 {lab=VCMC}
C {lab_pin.sym} 1580 -140 0 0 {name=l15 lab=VCMC}
N 1620 -80 1620 -50 {lab=VSS}
N 1620 -50 1620 120 {lab=VSS}
N 1800 -530 1800 -140 {lab=CMD}
N 1800 -140 1800 -110 {lab=CMD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -80 0 1 {name=M13 l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balance} 1850 -40 0 0 0.2 0.2 {}
N 1840 -80 1840 -140 {lab=CMD}
N 1840 -140 1800 -140 {lab=CMD}
N 1800 -80 1800 -50 {lab=VSS}
N 1800 -50 1800 120 {lab=VSS}
C {lab_pin.sym} -160 -170 0 0 {name=l16 lab=XP}
C {lab_pin.sym} 1130 -150 0 1 {name=l17 lab=XN}
C {lab_pin.sym} 20 -640 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 110 -140 0 0 {name=l19 lab=VBL}
C {lab_pin.sym} 500 -450 0 0 {name=l20 lab=DP}
C {lab_pin.sym} 1220 -450 0 1 {name=l21 lab=DN}
C {lab_pin.sym} 500 -390 0 0 {name=l22 lab=ZP}
C {lab_pin.sym} 1220 -390 0 1 {name=l23 lab=ZN}
C {lab_pin.sym} 1300 -240 0 0 {name=l24 lab=VCMS}
C {lab_pin.sym} 1620 -640 0 0 {name=l25 lab=CMT}
C {lab_pin.sym} 1840 -140 0 1 {name=l26 lab=CMD}
T {CMFB reference trim, integrates the output common-mode error} 2060 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -560 0 0 {name=M10S l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 1 {name=l41 lab=CMT}
C {lab_pin.sym} 2120 -560 0 1 {name=l42 lab=CMT}
C {lab_pin.sym} 2120 -530 0 1 {name=l43 lab=VCMX}
C {lab_pin.sym} 2080 -560 0 0 {name=l44 lab=VCMS}
T {1/128 of M10's W/L, for a slow loop} 2060 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 1 {name=M11S l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -590 0 0 {name=l45 lab=CMT}
C {lab_pin.sym} 2280 -560 0 0 {name=l46 lab=CMT}
C {lab_pin.sym} 2280 -530 0 0 {name=l47 lab=CMS}
C {lab_pin.sym} 2320 -560 0 1 {name=l58 lab=VCM}
T {matches M10S} 2260 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=M12S l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 1 {name=l48 lab=VCMX}
C {lab_pin.sym} 2080 -80 0 0 {name=l49 lab=CMS}
C {lab_pin.sym} 2120 -80 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2120 -50 0 1 {name=l51 lab=VSS}
T {long, so CMS sits near VCMX} 2060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -80 0 1 {name=M13S l=24u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -110 0 0 {name=l52 lab=CMS}
C {lab_pin.sym} 2320 -80 0 1 {name=l53 lab=CMS}
C {lab_pin.sym} 2280 -80 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2280 -50 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=CX model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2500 -270 0 0 {name=l57 lab=VCMX}
T {trim integrator, corner near 1 MHz} 2530 -300 0 0 0.2 0.2 {}
