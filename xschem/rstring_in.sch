v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

T {rstring_in: half of rstring in every mode} -400 -320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=S1}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=S2}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=S3}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RA w=1e-6 l=19.189e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=A}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=M1}
T {Ra, the 2.1 MHz mode's R with S1} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RB1 w=1e-6 l=14.637e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l3 lab=M1}
C {lab_pin.sym} 400 -170 0 0 {name=l4 lab=M2}
T {Rb1, to 1.766 R with S2, 0.9% above 1.75 R, which centres the 100 kHz mode's tuned cutoff over the corners} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RB2 w=1e-6 l=19.188e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l5 lab=M2}
C {lab_pin.sym} 800 -170 0 0 {name=l6 lab=M3}
T {Rb2, to the 760 kHz mode's 2.769 R with S3} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RC w=1e-6 l=212.625e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l7 lab=M3}
C {lab_pin.sym} 1200 -170 0 0 {name=l8 lab=B}
T {Rc, to 13.67 R with every switch open, 1.5% above 13.46 R, which centres the 13 kHz mode} 1260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MS1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=M1}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=B}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {S1, 2.1 MHz mode, as in rstring} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MS2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=M2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=S2}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=B}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
T {S2, as in rstring} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MS3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l17 lab=M3}
C {lab_pin.sym} 780 100 0 0 {name=l18 lab=S3}
C {lab_pin.sym} 820 130 0 0 {name=l19 lab=B}
C {lab_pin.sym} 820 100 0 0 {name=l20 lab=VSS}
T {S3, as in rstring} 860 50 0 0 0.2 0.2 {}
T {wire loads} -400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l21 lab=M1}
C {lab_pin.sym} -400 430 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 370 0 0 {name=l23 lab=M2}
C {lab_pin.sym} -300 430 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l25 lab=M3}
C {lab_pin.sym} -200 430 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l27 lab=B}
C {lab_pin.sym} -100 430 0 0 {name=l28 lab=VSS}
