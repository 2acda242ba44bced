* puktune analog core

.include spice/filter.spice
.include spice/replica.spice

.subckt puktune_core VDD VSS INP INN OUTP OUTN VCM VREFP VREFN REFLP REFLN REFHP REFHN
+ REFMP REFMN MODE CODE4 CODE3 CODE2 CODE1 CODE0 PHR PHI STRB RBOFF DECL DECH DECM

* Mode gates
XMODE EN MODE VDD VSS sg13g2_inv_8
XMODEG ENG MODE VDD VSS sg13g2_inv_1

* Code drivers, sized for the switch gates of all twelve banks
XB0 B0 CODE0 VDD VSS sg13g2_buf_2
XB1 B1 CODE1 VDD VSS sg13g2_buf_2
XB2 B2 CODE2 VDD VSS sg13g2_buf_4
XB3 B3 CODE3 VDD VSS sg13g2_buf_8
XB4 B4 CODE4 VDD VSS sg13g2_buf_16
XB0N B0N CODE0 VDD VSS sg13g2_inv_1
XB1N B1N CODE1 VDD VSS sg13g2_inv_1
XB2N B2N CODE2 VDD VSS sg13g2_inv_2
XB3N B3N CODE3 VDD VSS sg13g2_inv_2
XB4N B4N CODE4 VDD VSS sg13g2_inv_4

* Code bus and mode line wire loads
* The bias, replica and comparators stand at the left end of the filter's row
* of integrators (pitch about 250 um), and the bus runs the length of the row
* with a drop to each of the twelve banks, about 2.1 mm of Metal3 at 0.1 fF/um.
* The mode line reaches the thirty string switches along the same row.
XWB0 B0 VSS cparasitic C=210f
XWB1 B1 VSS cparasitic C=210f
XWB2 B2 VSS cparasitic C=210f
XWB3 B3 VSS cparasitic C=210f
XWB4 B4 VSS cparasitic C=210f
XWB0N B0N VSS cparasitic C=210f
XWB1N B1N VSS cparasitic C=210f
XWB2N B2N VSS cparasitic C=210f
XWB3N B3N VSS cparasitic C=210f
XWB4N B4N VSS cparasitic C=210f
XWEN EN VSS cparasitic C=190f
XWENG ENG VSS cparasitic C=10f

* Replica phases
* PHRN is taken from the buffered PHR, so the output plates reconnect only
* after the reset switches have opened.
XPHR PHRB PHR VDD VSS sg13g2_buf_4
XPHRN PHRN PHRB VDD VSS sg13g2_inv_4
XPHI PHIB PHI VDD VSS sg13g2_buf_4
* PHIN is low while either PHI or PHIB is high, so the reference side is let go
* before the input switches close and held again only after they have opened.
XPHIN PHIN PHI PHIB VDD VSS sg13g2_nor2_2
XSTRB STRBB STRB VDD VSS sg13g2_buf_4
XRBOFF RBOFFB RBOFF VDD VSS sg13g2_buf_1

* Bias
XBIAS VDD VSS RBOFFB IB1 IB2 IB3 IB4 IB5 IBR IBC bias

* Bias line wire loads, 200 um into the row and 250 um more for each integrator
XWIB1 IB1 VSS cparasitic C=45f
XWIB2 IB2 VSS cparasitic C=70f
XWIB3 IB3 VSS cparasitic C=95f
XWIB4 IB4 VSS cparasitic C=120f
XWIB5 IB5 VSS cparasitic C=145f
XWIBR IBR VSS cparasitic C=10f
XWIBC IBC VSS cparasitic C=15f
XWVCM VCM VSS cparasitic C=150f

* Filter
XFILT VDD VSS INP INN OUTP OUTN VCM EN B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ IB1 IB2 IB3 IB4 IB5 filter

* Replica
XREP VDD VSS VREFP VREFN VOUTP VOUTN VCM B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ PHRB PHRN PHIB PHIN ENG IBR replica

* Comparators, biased from IBC while RBOFF is low
XCMPL VDD VSS VOUTP VOUTN REFLP REFLN STRBB IBC LP LN cmp
XCMPH VDD VSS VOUTP VOUTN REFHP REFHN STRBB IBC HP HN cmp
XCMPM VDD VSS VOUTP VOUTN REFMP REFMN STRBB IBC MP MN cmp

* Replica output and strobe wire loads, 200 um and 150 um to the three comparators
XWVOP VOUTP VSS cparasitic C=20f
XWVON VOUTN VSS cparasitic C=20f
XWSTRB STRBB VSS cparasitic C=15f

* Operating point guesses for the comparator bias
* Newton from zero fails once the preamplifier tails are on, and gmin
* stepping then costs most of a minute in every analysis of the core. The
* values are those of RESET, with VOUTP = VOUTN and every preamplifier
* overdriven, between tt and ss_cold.
.nodeset v(IBC)=0.65
.nodeset v(XCMPL.T1)=0.78 v(XCMPL.T2)=0.65 v(XCMPL.T3)=0.65
.nodeset v(XCMPH.T1)=0.78 v(XCMPH.T2)=0.65 v(XCMPH.T3)=0.65
.nodeset v(XCMPM.T1)=0.78 v(XCMPM.T2)=0.65 v(XCMPM.T3)=0.65

* Decision latches, set by the comparator's OUTP and reset by its OUTN
XLL1 DECL LQN LN VDD VSS sg13g2_nor2_1
XLL2 LQN LP DECL VDD VSS sg13g2_nor2_1
XLH1 DECH HQN HN VDD VSS sg13g2_nor2_1
XLH2 HQN HP DECH VDD VSS sg13g2_nor2_1
XLM1 DECM MQN MN VDD VSS sg13g2_nor2_1
XLM2 MQN MP DECM VDD VSS sg13g2_nor2_1

.ends puktune_core
