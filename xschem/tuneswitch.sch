v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tuneswitch: replica reset, auto-zero and input switches} -400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=PHR}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PHRN}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PHI}
C {ipin.sym} -400 -295 0 0 {name=p17 lab=PHIN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ENG}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=SIP}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=SIN}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VGP}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VGN}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=OUTP}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=OUTN}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=CPP}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=CPN}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=GSP}
C {iopin.sym} -400 20 0 0 {name=p15 lab=GSN}
C {iopin.sym} -400 50 0 0 {name=p16 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MIP l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=SIP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PHI}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VGP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {input, 28 Ohm at ss_cold, 0.3% of R} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MIN l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=SIN}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=PHI}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VGN}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MOP l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=PHRN}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=CPP}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VSS}
T {output plate, at the output swing} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=PHRN}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=CPN}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MUP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=PHR}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=VGN}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=VSS}
T {unity gain} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MUN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=PHR}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=VGP}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MZP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=CPP}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=PHR}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=VSS}
T {plates to VCM} 1260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MZN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l29 lab=CPN}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=PHR}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 1220 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MGP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l33 lab=GSP}
C {lab_pin.sym} 1580 -200 0 0 {name=l34 lab=ENG}
C {lab_pin.sym} 1620 -170 0 0 {name=l35 lab=VGP}
C {lab_pin.sym} 1620 -200 0 0 {name=l36 lab=VSS}
T {INT2 conductance, 1.4% of it} 1660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MGN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l37 lab=GSN}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=ENG}
C {lab_pin.sym} 1620 130 0 0 {name=l39 lab=VGN}
C {lab_pin.sym} 1620 100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MRP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=SIP}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=PHIN}
C {lab_pin.sym} 20 430 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=VSS}
T {holds the reference side at VCM while the input is open, 2.8 mV above it at ss_cold} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MRN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=SIN}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=PHIN}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VSS}
T {wire loads} 2000 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -100 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l41 lab=VGP}
C {lab_pin.sym} 2000 -70 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -100 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l43 lab=VGN}
C {lab_pin.sym} 2100 -70 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -130 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 2200 -70 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -100 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 2300 -70 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -100 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l49 lab=CPP}
C {lab_pin.sym} 2400 -70 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -100 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l51 lab=CPN}
C {lab_pin.sym} 2500 -70 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -100 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 -130 0 0 {name=l53 lab=SIP}
C {lab_pin.sym} 2600 -70 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -100 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 0 {name=l55 lab=SIN}
C {lab_pin.sym} 2700 -70 0 0 {name=l56 lab=VSS}
