v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=REFP}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=REFN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=STRB}
C {opin.sym} -400 -190 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 -160 0 0 {name=p9 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=STRBN}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=STRB}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 0 {name=l5 lab=STRBN}
C {lab_pin.sym} 220 -200 0 0 {name=l6 lab=STRB}
C {lab_pin.sym} 260 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -170 0 0 {name=l9 lab=STRBD}
C {lab_pin.sym} 460 -200 0 0 {name=l10 lab=STRBN}
C {lab_pin.sym} 500 -230 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -200 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l13 lab=STRBD}
C {lab_pin.sym} 700 -200 0 0 {name=l14 lab=STRBN}
C {lab_pin.sym} 740 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 -200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l17 lab=TAILN}
C {lab_pin.sym} 940 -200 0 0 {name=l18 lab=STRBD}
C {lab_pin.sym} 980 -230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l21 lab=TAILN}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=STRBD}
C {lab_pin.sym} 1220 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=TAILN}
C {lab_pin.sym} 20 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=VDD}
T {holds TAIL near VDD for overdrive} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MI1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l29 lab=X}
C {lab_pin.sym} 220 0 0 0 {name=l30 lab=INPF}
C {lab_pin.sym} 260 -30 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 260 0 0 0 {name=l32 lab=VDD}
T {32 um2, kick cancels behind the RC} 280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MI2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l33 lab=X}
C {lab_pin.sym} 460 0 0 0 {name=l34 lab=REFNF}
C {lab_pin.sym} 500 -30 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MI3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 700 0 0 0 {name=l38 lab=INNF}
C {lab_pin.sym} 740 -30 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 740 0 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MI4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 940 0 0 0 {name=l42 lab=REFPF}
C {lab_pin.sym} 980 -30 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=ML1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l45 lab=OUTA}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=OUTB}
C {lab_pin.sym} 20 170 0 0 {name=l47 lab=X}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=VDD}
T {large latch for offset} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=ML2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l49 lab=OUTB}
C {lab_pin.sym} 220 200 0 0 {name=l50 lab=OUTA}
C {lab_pin.sym} 260 170 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 260 200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=ML3 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l53 lab=OUTA}
C {lab_pin.sym} 460 200 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 500 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=ML4 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l57 lab=OUTB}
C {lab_pin.sym} 700 200 0 0 {name=l58 lab=OUTA}
C {lab_pin.sym} 740 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l61 lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=STRBN}
C {lab_pin.sym} 20 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 220 400 0 0 {name=l66 lab=STRBN}
C {lab_pin.sym} 260 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l69 lab=OUTA}
C {lab_pin.sym} 460 400 0 0 {name=l70 lab=STRBN}
C {lab_pin.sym} 500 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 500 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l73 lab=OUTB}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=STRBN}
C {lab_pin.sym} 740 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l77 lab=OUTA1}
C {lab_pin.sym} -20 600 0 0 {name=l78 lab=OUTA}
C {lab_pin.sym} 20 570 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l81 lab=OUTA1}
C {lab_pin.sym} 220 600 0 0 {name=l82 lab=OUTA}
C {lab_pin.sym} 260 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 460 600 0 0 {name=l86 lab=OUTA1}
C {lab_pin.sym} 500 570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 700 600 0 0 {name=l90 lab=OUTA1}
C {lab_pin.sym} 740 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l93 lab=OUTB1}
C {lab_pin.sym} 940 600 0 0 {name=l94 lab=OUTB}
C {lab_pin.sym} 980 570 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l97 lab=OUTB1}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=OUTB}
C {lab_pin.sym} 1220 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MB7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 1420 600 0 0 {name=l102 lab=OUTB1}
C {lab_pin.sym} 1460 570 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1460 600 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 1660 600 0 0 {name=l106 lab=OUTB1}
C {lab_pin.sym} 1700 630 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1700 600 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l109 lab=TAIL}
C {lab_pin.sym} 0 830 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l111 lab=X}
C {lab_pin.sym} 240 830 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l113 lab=Y}
C {lab_pin.sym} 480 830 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l115 lab=OUTA}
C {lab_pin.sym} 720 830 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l117 lab=OUTB}
C {lab_pin.sym} 960 830 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l119 lab=TAILN}
C {lab_pin.sym} 1200 830 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 800 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 1440 830 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 800 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 1680 830 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RI1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=li0 lab=INP}
C {lab_pin.sym} 0 630 0 0 {name=li1 lab=INPF}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CI1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=lc0 lab=INPF}
C {lab_pin.sym} 0 750 0 0 {name=lc1 lab=VSS}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=RI2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 570 0 0 {name=li2 lab=INN}
C {lab_pin.sym} 240 630 0 0 {name=li3 lab=INNF}
C {sg13g2_pr/cap_cmim.sym} 240 720 0 0 {name=CI2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 690 0 0 {name=lc2 lab=INNF}
C {lab_pin.sym} 240 750 0 0 {name=lc3 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=RI3 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 570 0 0 {name=li4 lab=REFP}
C {lab_pin.sym} 480 630 0 0 {name=li5 lab=REFPF}
C {sg13g2_pr/cap_cmim.sym} 480 720 0 0 {name=CI3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 690 0 0 {name=lc4 lab=REFPF}
C {lab_pin.sym} 480 750 0 0 {name=lc5 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RI4 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 0 0 {name=li6 lab=REFN}
C {lab_pin.sym} 720 630 0 0 {name=li7 lab=REFNF}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=CI4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=lc6 lab=REFNF}
C {lab_pin.sym} 720 750 0 0 {name=lc7 lab=VSS}
T {input filter, 2.6 ns: the strobe kick lands alike on all four gates} 0 520 0 0 0.2 0.2 {}
