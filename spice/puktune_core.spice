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

* Replica phases
* PHRN is taken from the buffered PHR, so the output plates reconnect only
* after the reset switches have opened.
XPHR PHRB PHR VDD VSS sg13g2_buf_4
XPHRN PHRN PHRB VDD VSS sg13g2_inv_4
XPHI PHIB PHI VDD VSS sg13g2_buf_4
XSTRB STRBB STRB VDD VSS sg13g2_buf_4
XRBOFF RBOFFB RBOFF VDD VSS sg13g2_buf_1

* Bias
XBIAS VDD VSS RBOFFB IB1 IB2 IB3 IB4 IB5 IBR IBC bias

* Filter
XFILT VDD VSS INP INN OUTP OUTN VCM EN B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ IB1 IB2 IB3 IB4 IB5 filter

* Replica
XREP VDD VSS VREFP VREFN VOUTP VOUTN VCM B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ PHRB PHRN PHIB ENG IBR replica

* Comparators, biased from IBC while RBOFF is low
XCMPL VDD VSS VOUTP VOUTN REFLP REFLN STRBB IBC LP LN cmp
XCMPH VDD VSS VOUTP VOUTN REFHP REFHN STRBB IBC HP HN cmp
XCMPM VDD VSS VOUTP VOUTN REFMP REFMN STRBB IBC MP MN cmp

* Operating point guesses for the comparator bias
* Newton from zero fails once the preamplifier tails are on, and gmin
* stepping then costs most of a minute in every analysis of the core. The
* values are those of RESET, with VOUTP = VOUTN, every preamplifier stage
* overdriven to one side and every latch cleared, near ss_cold, where the
* bias's sense node CG sits lowest.
.nodeset v(IBC)=0.65 v(XBIAS.CG)=0.21 v(XBIAS.CR)=0.67 v(XBIAS.CD)=0.4
.nodeset v(XCMPL.T1)=0.78 v(XCMPL.T2)=0.67 v(XCMPL.T3)=0.75
.nodeset v(XCMPH.T1)=0.78 v(XCMPH.T2)=0.67 v(XCMPH.T3)=0.75
.nodeset v(XCMPM.T1)=0.78 v(XCMPM.T2)=0.67 v(XCMPM.T3)=0.75
.nodeset v(LP)=0 v(LN)=0 v(XCMPL.LP)=0 v(XCMPL.LN)=0 v(XCMPL.XP)=0 v(XCMPL.XN)=0
.nodeset v(HP)=0 v(HN)=0 v(XCMPH.LP)=0 v(XCMPH.LN)=0 v(XCMPH.XP)=0 v(XCMPH.XN)=0
.nodeset v(MP)=0 v(MN)=0 v(XCMPM.LP)=0 v(XCMPM.LN)=0 v(XCMPM.XP)=0 v(XCMPM.XN)=0

* Decision latches, set by the comparator's OUTP and reset by its OUTN
XLL1 DECL LQN LN VDD VSS sg13g2_nor2_1
XLL2 LQN LP DECL VDD VSS sg13g2_nor2_1
XLH1 DECH HQN HN VDD VSS sg13g2_nor2_1
XLH2 HQN HP DECH VDD VSS sg13g2_nor2_1
XLM1 DECM MQN MN VDD VSS sg13g2_nor2_1
XLM2 MQN MP DECM VDD VSS sg13g2_nor2_1

.ends puktune_core
