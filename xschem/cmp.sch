v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator: two-pair preamplifier, gain stage and dynamic latch} -1800 -960 0 0 0.5 0.5 {}
T {a third of IBC} -1510 -540 0 0 0.2 0.2 {}
T {1:12, 40 uA, wide for headroom} -1080 -540 0 0 0.2 0.2 {}
T {1:12, 40 uA} -590 -540 0 0 0.2 0.2 {}
T {1:12, 40 uA} -60 -540 0 0 0.2 0.2 {}
T {wire} -1685 -645 0 0 0.2 0.2 {}
T {wire} -1155 -525 0 0 0.2 0.2 {}
T {wire} -665 -525 0 0 0.2 0.2 {}
T {M1 to M4: 120 um2 each for 0.2 mV of Vt sigma, wide and short} -1250 -385 0 0 0.2 0.2 {}
T {for weak inversion and a low VSG, each pair in its own n-well,} -1250 -370 0 0 0.2 0.2 {}
T {so that MT1 stays saturated with its gates at 0.5 V at ss_cold} -1250 -355 0 0 0.2 0.2 {}
T {R1, R2: 30 squares, so that the tail current, 4 VSG/R2 of bias, drops} -1760 -260 0 0 0.2 0.2 {}
T {about the input pairs' VSG, M3 and M4 keep 175 mV of VDS, gain 2.7 to 6.2,} -1760 -245 0 0 0.2 0.2 {}
T {120 um2 each for matching} -1760 -230 0 0 0.2 0.2 {}
T {wire} -1315 -275 0 0 0.2 0.2 {}
T {wire} -585 -225 0 0 0.2 0.2 {}
T {M5, M6: 40 um2, short for a low VSG, offset divided by 2.7 to 6.2.} -230 -400 0 0 0.2 0.2 {}
T {Wider ones slow S1 by their Miller capacitance, and the preamplifier} -230 -385 0 0 0.2 0.2 {}
T {then settles too late in HOLD at ss_cold} -230 -370 0 0 0.2 0.2 {}
T {wire} -135 -525 0 0 0.2 0.2 {}
T {R3, R4: 61 squares, about 0.9 VSG at the latch gates, gain 4.8 to 9.9} -250 60 0 0 0.2 0.2 {}
T {wire} 255 -145 0 0 0.2 0.2 {}
T {wire} 255 135 0 0 0.2 0.2 {}
T {weak tail: ML2, ML3 start at a low overdrive, for} 560 -570 0 0 0.2 0.2 {}
T {less latch offset and kick, 5 ns to decide at ss_cold} 560 -555 0 0 0.2 0.2 {}
T {ML2, ML3: small, their offset is divided} 720 -420 0 0 0.2 0.2 {}
T {by the preamplifier gain of 13 to 62} 720 -405 0 0 0.2 0.2 {}
T {wire} 615 -525 0 0 0.2 0.2 {}
T {ML4 to ML7: regeneration, 1 to 2 um2, because their mismatch} 720 -300 0 0 0.2 0.2 {}
T {sets most of the latch's offset} 720 -285 0 0 0.2 0.2 {}
T {MR1 to MR4: reset, sized for the wider latch} 880 -50 0 0 0.2 0.2 {}
T {wire} 955 -150 0 0 0.2 0.2 {}
T {wire} 515 255 0 0 0.2 0.2 {}
T {wire} 1455 -150 0 0 0.2 0.2 {}
T {wire} 1455 255 0 0 0.2 0.2 {}
T {two inverters drive the NOR latch} 1080 330 0 0 0.2 0.2 {}
T {wire} -1325 535 0 0 0.2 0.2 {}
T {wire} -745 535 0 0 0.2 0.2 {}
T {STRBN resets the latch until STRB rises, and releases it before TAILN turns the tail on} -1500 600 0 0 0.2 0.2 {}
N -1800 -760 -1540 -760 {lab=VDD}
N -1540 -760 -1090 -760 {lab=VDD}
N -1090 -760 -600 -760 {lab=VDD}
N -600 -760 -70 -760 {lab=VDD}
N -70 -760 550 -760 {lab=VDD}
N -1540 -620 -1540 -650 {lab=VDD}
N -1540 -650 -1540 -760 {lab=VDD}
N -1580 -620 -1580 -700 {lab=IB}
N -1540 -590 -1540 -570 {lab=IB}
N -1540 -570 -1620 -570 {lab=IB}
N -1620 -570 -1620 -700 {lab=IB}
N -1090 -620 -1090 -650 {lab=VDD}
N -1090 -650 -1090 -760 {lab=VDD}
N -1130 -620 -1130 -700 {lab=IB}
N -600 -620 -600 -650 {lab=VDD}
N -600 -650 -600 -760 {lab=VDD}
N -640 -620 -640 -700 {lab=IB}
N -70 -620 -70 -650 {lab=VDD}
N -70 -650 -70 -760 {lab=VDD}
N -110 -620 -110 -700 {lab=IB}
N -1800 -700 -1700 -700 {lab=IB}
N -1700 -700 -1620 -700 {lab=IB}
N -1620 -700 -1580 -700 {lab=IB}
N -1580 -700 -1130 -700 {lab=IB}
N -1130 -700 -640 -700 {lab=IB}
N -640 -700 -110 -700 {lab=IB}
N -1230 -440 -1230 -470 {lab=T1}
N -1230 -470 -1230 -520 {lab=T1}
N -950 -440 -950 -470 {lab=T1}
N -950 -470 -950 -520 {lab=T1}
N -740 -440 -740 -470 {lab=T2}
N -740 -470 -740 -520 {lab=T2}
N -460 -440 -460 -470 {lab=T2}
N -460 -470 -460 -520 {lab=T2}
N -1230 -520 -1170 -520 {lab=T1}
N -1170 -520 -1090 -520 {lab=T1}
N -1090 -520 -1030 -520 {lab=T1}
N -1030 -520 -950 -520 {lab=T1}
N -1090 -590 -1090 -520 {lab=T1}
N -740 -520 -680 -520 {lab=T2}
N -680 -520 -600 -520 {lab=T2}
N -600 -520 -540 -520 {lab=T2}
N -540 -520 -460 -520 {lab=T2}
N -600 -590 -600 -520 {lab=T2}
N -1800 -440 -1270 -440 {lab=INP}
N -1800 -490 -880 -490 {lab=REFP}
N -880 -490 -880 -440 {lab=REFP}
N -880 -440 -910 -440 {lab=REFP}
N -1800 -160 -800 -160 {lab=REFN}
N -800 -160 -800 -440 {lab=REFN}
N -800 -440 -780 -440 {lab=REFN}
N -1800 -120 -390 -120 {lab=INN}
N -390 -120 -390 -440 {lab=INN}
N -390 -440 -420 -440 {lab=INN}
N -1230 -410 -1230 -330 {lab=S1N}
N -740 -410 -740 -330 {lab=S1N}
N -950 -410 -950 -280 {lab=S1P}
N -460 -410 -460 -280 {lab=S1P}
N -1400 -280 -1400 -330 {lab=S1N}
N -1400 -330 -1330 -330 {lab=S1N}
N -1330 -330 -1230 -330 {lab=S1N}
N -1230 -330 -1100 -330 {lab=S1N}
N -1100 -330 -740 -330 {lab=S1N}
N -740 -330 130 -330 {lab=S1N}
N 130 -330 130 -440 {lab=S1N}
N -340 -260 -340 -280 {lab=S1P}
N -950 -280 -700 -280 {lab=S1P}
N -700 -280 -600 -280 {lab=S1P}
N -600 -280 -460 -280 {lab=S1P}
N -460 -280 -340 -280 {lab=S1P}
N -340 -280 -270 -280 {lab=S1P}
N -270 -280 -270 -440 {lab=S1P}
N -200 -470 -200 -520 {lab=T3}
N 60 -470 60 -520 {lab=T3}
N -200 -520 -150 -520 {lab=T3}
N -150 -520 -70 -520 {lab=T3}
N -70 -520 -20 -520 {lab=T3}
N -20 -520 60 -520 {lab=T3}
N -70 -590 -70 -520 {lab=T3}
N -270 -440 -240 -440 {lab=S1P}
N 130 -440 100 -440 {lab=S1N}
N -200 -410 -200 -200 {lab=S2N}
N -200 -200 -200 -140 {lab=S2N}
N 60 -410 60 -170 {lab=S2P}
N 60 -170 60 -30 {lab=S2P}
N 60 -170 180 -170 {lab=S2P}
N 180 -170 180 80 {lab=S2P}
N 550 -620 550 -650 {lab=VDD}
N 550 -650 550 -760 {lab=VDD}
N 440 -470 440 -520 {lab=LT}
N 660 -470 660 -520 {lab=LT}
N 440 -520 480 -520 {lab=LT}
N 480 -520 550 -520 {lab=LT}
N 550 -520 600 -520 {lab=LT}
N 600 -520 660 -520 {lab=LT}
N 550 -590 550 -520 {lab=LT}
N -200 -200 240 -200 {lab=S2N}
N 240 -200 300 -200 {lab=S2N}
N 300 -200 360 -200 {lab=S2N}
N 360 -200 360 -440 {lab=S2N}
N 360 -440 400 -440 {lab=S2N}
N 180 80 240 80 {lab=S2P}
N 240 80 300 80 {lab=S2P}
N 300 80 760 80 {lab=S2P}
N 760 80 760 -440 {lab=S2P}
N 760 -440 700 -440 {lab=S2P}
N 440 -130 440 -100 {lab=VSS}
N 660 -130 660 -100 {lab=VSS}
N 440 -410 440 -380 {lab=XP}
N 440 -380 440 -350 {lab=XP}
N 440 -350 440 -330 {lab=XP}
N 660 -410 660 -380 {lab=XN}
N 660 -380 660 -350 {lab=XN}
N 660 -350 660 -330 {lab=XN}
N 440 -270 440 -205 {lab=LP}
N 440 -205 440 -160 {lab=LP}
N 660 -270 660 -225 {lab=LN}
N 660 -225 660 -160 {lab=LN}
N 400 -300 400 -225 {lab=LN}
N 400 -225 400 -130 {lab=LN}
N 700 -300 700 -205 {lab=LP}
N 700 -205 700 -130 {lab=LP}
N 400 -225 660 -225 {lab=LN}
N 440 -205 700 -205 {lab=LP}
N 260 -350 260 -320 {lab=VSS}
N 800 -350 800 -320 {lab=VSS}
N 860 -130 860 -100 {lab=VSS}
N 620 280 620 310 {lab=VSS}
N 260 -380 440 -380 {lab=XP}
N 800 -380 660 -380 {lab=XN}
N 860 -160 860 -205 {lab=LP}
N 1100 -255 1100 -285 {lab=VDD}
N 1100 -155 1100 -125 {lab=VSS}
N 1060 -255 1060 -205 {lab=LP}
N 1060 -205 1060 -155 {lab=LP}
N 1100 -225 1100 -205 {lab=LPB}
N 1100 -205 1100 -185 {lab=LPB}
N 1320 -255 1320 -285 {lab=VDD}
N 1320 -155 1320 -125 {lab=VSS}
N 1280 -255 1280 -205 {lab=LPB}
N 1280 -205 1280 -155 {lab=LPB}
N 1320 -225 1320 -205 {lab=OUTP}
N 1320 -205 1320 -185 {lab=OUTP}
N 700 -205 800 -205 {lab=LP}
N 800 -205 860 -205 {lab=LP}
N 860 -205 940 -205 {lab=LP}
N 940 -205 1060 -205 {lab=LP}
N 1100 -205 1190 -205 {lab=LPB}
N 1190 -205 1280 -205 {lab=LPB}
N 1320 -205 1440 -205 {lab=OUTP}
N 1440 -205 1500 -205 {lab=OUTP}
N 1100 150 1100 120 {lab=VDD}
N 1100 250 1100 280 {lab=VSS}
N 1060 150 1060 200 {lab=LN}
N 1060 200 1060 250 {lab=LN}
N 1100 180 1100 200 {lab=LNB}
N 1100 200 1100 220 {lab=LNB}
N 1320 150 1320 120 {lab=VDD}
N 1320 250 1320 280 {lab=VSS}
N 1280 150 1280 200 {lab=LNB}
N 1280 200 1280 250 {lab=LNB}
N 1320 180 1320 200 {lab=OUTN}
N 1320 200 1320 220 {lab=OUTN}
N 400 -130 400 200 {lab=LN}
N 400 200 500 200 {lab=LN}
N 500 200 620 200 {lab=LN}
N 620 200 800 200 {lab=LN}
N 800 200 1060 200 {lab=LN}
N 620 250 620 200 {lab=LN}
N 1100 200 1190 200 {lab=LNB}
N 1190 200 1280 200 {lab=LNB}
N 1320 200 1440 200 {lab=OUTN}
N 1440 200 1500 200 {lab=OUTN}
N -1480 430 -1480 400 {lab=VDD}
N -1480 530 -1480 560 {lab=VSS}
N -1520 430 -1520 480 {lab=STRB}
N -1520 480 -1520 530 {lab=STRB}
N -1480 460 -1480 480 {lab=STRBN}
N -1480 480 -1480 500 {lab=STRBN}
N -1800 480 -1520 480 {lab=STRB}
N -1180 430 -1180 400 {lab=VDD}
N -1180 530 -1180 560 {lab=VSS}
N -1220 430 -1220 480 {lab=STRBN}
N -1220 480 -1220 530 {lab=STRBN}
N -1180 460 -1180 480 {lab=STRBD}
N -1180 480 -1180 500 {lab=STRBD}
N -1480 480 -1340 480 {lab=STRBN}
N -1340 480 -1260 480 {lab=STRBN}
N -1260 480 -1220 480 {lab=STRBN}
N -880 430 -880 400 {lab=VDD}
N -880 530 -880 560 {lab=VSS}
N -920 430 -920 480 {lab=STRBD}
N -920 480 -920 530 {lab=STRBD}
N -880 460 -880 480 {lab=TAILN}
N -880 480 -880 500 {lab=TAILN}
N -1180 480 -1000 480 {lab=STRBD}
N -1000 480 -920 480 {lab=STRBD}
N -880 480 -760 480 {lab=TAILN}
N -760 480 -700 480 {lab=TAILN}
C {iopin.sym} -1800 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1800 -850 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1800 -440 0 0 {name=p3 lab=INP}
C {ipin.sym} -1800 -120 0 0 {name=p4 lab=INN}
C {ipin.sym} -1800 -490 0 0 {name=p5 lab=REFP}
C {ipin.sym} -1800 -160 0 0 {name=p6 lab=REFN}
C {ipin.sym} -1800 480 0 0 {name=p7 lab=STRB}
C {ipin.sym} -1800 -700 0 0 {name=p8 lab=IB}
C {opin.sym} 1500 -205 0 0 {name=p9 lab=OUTP}
C {opin.sym} 1500 200 0 0 {name=p10 lab=OUTN}
C {lab_pin.sym} -1800 -760 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1700 -640 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -1170 -580 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -680 -580 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -1400 -220 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -340 -200 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} -1100 -330 0 0 {name=l7 lab=S1N}
C {lab_wire.sym} -700 -280 0 0 {name=l8 lab=S1P}
C {lab_pin.sym} -1330 -270 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -600 -220 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -200 -440 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 -440 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -150 -580 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -200 -80 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 60 30 0 0 {name=l15 lab=VSS}
C {lab_wire.sym} 300 -200 0 0 {name=l16 lab=S2N}
C {lab_wire.sym} 300 80 0 0 {name=l17 lab=S2P}
C {lab_pin.sym} 240 -140 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 240 140 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 510 -620 0 0 {name=l20 lab=TAILN}
C {lab_pin.sym} 440 -440 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 660 -440 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 600 -580 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 660 -300 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 440 -100 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 660 -100 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 260 -320 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 220 -350 0 0 {name=l29 lab=STRBN}
C {lab_pin.sym} 800 -320 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 840 -350 0 1 {name=l31 lab=STRBN}
C {lab_pin.sym} 860 -100 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 900 -130 0 1 {name=l33 lab=STRBN}
C {lab_pin.sym} 620 310 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 580 280 0 0 {name=l35 lab=STRBN}
C {lab_pin.sym} 1100 -285 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1100 -125 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1320 -285 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1320 -125 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 120 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1100 280 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1320 120 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1320 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 940 -145 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 500 260 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1440 -145 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1440 260 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -1480 400 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -1480 560 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -1180 400 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} -1180 560 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -880 400 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -880 560 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} -700 480 0 1 {name=l54 lab=TAILN}
C {lab_pin.sym} -1340 540 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -760 540 0 0 {name=l56 lab=VSS}
C {lab_wire.sym} -1030 -520 0 0 {name=l57 lab=T1}
C {lab_wire.sym} -540 -520 0 0 {name=l58 lab=T2}
C {lab_wire.sym} -20 -520 0 0 {name=l59 lab=T3}
C {lab_wire.sym} 480 -520 0 0 {name=l60 lab=LT}
C {lab_wire.sym} 440 -350 0 0 {name=l61 lab=XP}
C {lab_wire.sym} 660 -350 0 0 {name=l62 lab=XN}
C {lab_wire.sym} 800 -205 0 0 {name=l63 lab=LP}
C {lab_wire.sym} 800 200 0 0 {name=l64 lab=LN}
C {lab_wire.sym} 1190 -205 0 0 {name=l65 lab=LPB}
C {lab_wire.sym} 1190 200 0 0 {name=l66 lab=LNB}
C {lab_wire.sym} -1000 480 0 0 {name=l67 lab=STRBD}
C {lab_wire.sym} -1260 480 0 0 {name=l68 lab=STRBN}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -620 0 0 {name=MB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1110 -620 0 0 {name=MT1 l=1u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -620 0 0 {name=MT2 l=1u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -90 -620 0 0 {name=MT3 l=1u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1700 -670 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 -440 0 0 {name=M1 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -930 -440 0 1 {name=M2 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -440 0 0 {name=M3 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -440 0 1 {name=M4 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1170 -550 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -680 -550 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1400 -250 0 0 {name=R1 w=2e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -340 -230 0 0 {name=R2 w=2e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -1330 -300 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -600 -250 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -440 0 0 {name=M5 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -440 0 1 {name=M6 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -150 -550 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 -110 0 0 {name=R3 w=1e-6 l=61e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=R4 w=1e-6 l=61e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 240 -170 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 110 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -620 0 0 {name=ML1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -440 0 0 {name=ML2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -440 0 1 {name=ML3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 -550 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=ML4 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 1 {name=ML5 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -130 0 0 {name=ML6 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -130 0 1 {name=ML7 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -350 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -350 0 1 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -130 0 1 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -255 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -155 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -255 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -155 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 150 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 250 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MB7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 -175 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 230 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -175 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 230 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 430 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 530 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 430 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 530 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 430 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 530 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1340 510 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -760 510 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
