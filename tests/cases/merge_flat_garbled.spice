* Flat netlist whose pair fingers have a width that is not a number
* Two fingers of one pair device, drawn with source and drain swapped
X0 XP INP TAIL TAIL sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=2x l=0.5u
X1 TAIL INP XP TAIL sg13_lv_pmos ad=3p pd=7u as=5p ps=9u w=2x l=0.5u
* The other side of the pair, one finger
X2 XN INN TAIL TAIL sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=2x l=0.5u
* A dummy with all four terminals on one net
X3 VDD VDD VDD VDD sg13_lv_pmos ad=9p pd=9u as=9p ps=9u w=2x l=0.5u
* A resistor, a capacitor, and a well that only a capacitor reaches
X4 XP OUTP VSS rppd l=0.5u w=20u
X5 XN OUTN cap_cmim l=10u w=10u
C0 a_100_200# VSS 0.5f
