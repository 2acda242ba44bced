v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rstring_in: 5 kOhm, 13.865 kOhm with EN low} -400 -320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RA w=1e-6 l=19.189e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=A}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=M}
T {Ra} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=1e-6 l=34.227e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=M}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=B}
T {Rb = 1.773 Ra, 0.35% above the plan, where the 760 kHz mode tuned high against the replica} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MEN l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=M}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {34.06 Ohm at ss_cold, under 0.4% of Ra} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=M}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=B}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=VSS}
