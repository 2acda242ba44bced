* puktune analog core

.include spice/filter.spice
.include spice/replica.spice

.subckt puktune_core VDD VSS INP INN OUTP OUTN VCM VREFP VREFN REFLP REFLN REFHP REFHN
+ REFMP REFMN S1 S2 S3 LOW CODE4 CODE3 CODE2 CODE1 CODE0 LCODE4 LCODE3 LCODE2 LCODE1 LCODE0
+ PHR PHI STRB RBOFF DECL DECH DECM

* String switch drivers, for the gates of the 22 filter strings
XS1 S1B S1 VDD VSS sg13g2_buf_8
XS2 S2B S2 VDD VSS sg13g2_buf_4
XS3 S3B S3 VDD VSS sg13g2_buf_4

* Replica's second string
* ENG follows S1 while the replica tunes and stays high once RBOFF has turned the replica
* off. Outside the 2.1 MHz mode the idle replica's virtual grounds and outputs otherwise have
* no DC path but the leakage of its unbiased op-amp, and at ff and -40 C the operating point
* after LOCK needed source stepping.
XMODEG ENG RBOFFB S1B VDD VSS sg13g2_or2_1

* Low-mode section drivers, for the ten sections of the filter
XLOW LOWB LOW VDD VSS sg13g2_buf_4
XLOWN LOWN LOW VDD VSS sg13g2_inv_4
XL0 L0 LCODE0 VDD VSS sg13g2_buf_2
XL1 L1 LCODE1 VDD VSS sg13g2_buf_2
XL2 L2 LCODE2 VDD VSS sg13g2_buf_4
XL3 L3 LCODE3 VDD VSS sg13g2_buf_8
XL4 L4 LCODE4 VDD VSS sg13g2_buf_16
XL0N L0N LCODE0 VDD VSS sg13g2_inv_1
XL1N L1N LCODE1 VDD VSS sg13g2_inv_1
XL2N L2N LCODE2 VDD VSS sg13g2_inv_2
XL3N L3N LCODE3 VDD VSS sg13g2_inv_2
XL4N L4N LCODE4 VDD VSS sg13g2_inv_4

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
* The section bus runs beside it to the ten sections, and each string
* switch line reaches the 22 filter strings along the same row.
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
XWL0 L0 VSS cparasitic C=210f
XWL1 L1 VSS cparasitic C=210f
XWL2 L2 VSS cparasitic C=210f
XWL3 L3 VSS cparasitic C=210f
XWL4 L4 VSS cparasitic C=210f
XWL0N L0N VSS cparasitic C=210f
XWL1N L1N VSS cparasitic C=210f
XWL2N L2N VSS cparasitic C=210f
XWL3N L3N VSS cparasitic C=210f
XWL4N L4N VSS cparasitic C=210f
XWLOW LOWB VSS cparasitic C=210f
XWLOWN LOWN VSS cparasitic C=210f
XWS1 S1B VSS cparasitic C=190f
XWS2 S2B VSS cparasitic C=190f
XWS3 S3B VSS cparasitic C=190f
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

* Phase line wire loads, 100 um from the drivers to the replica's switches
XWPHR PHRB VSS cparasitic C=10f
XWPHRN PHRN VSS cparasitic C=10f
XWPHI PHIB VSS cparasitic C=10f
XWPHIN PHIN VSS cparasitic C=10f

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
XFILT VDD VSS INP INN OUTP OUTN VCM S1B S2B S3B B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ LOWB L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N IB1 IB2 IB3 IB4 IB5 filter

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
* PHR clears them, so they hold a defined state in RESET and after LOCK, where the
* comparators' outputs are both low and the plain latch would keep either state. The
* logic reads the decisions at the clock edge that raises PHR, before PHR reaches them.
XLL1 DECL LQN LN PHRB VDD VSS sg13g2_nor3_1
XLL2 LQN LP DECL VDD VSS sg13g2_nor2_1
XLH1 DECH HQN HN PHRB VDD VSS sg13g2_nor3_1
XLH2 HQN HP DECH VDD VSS sg13g2_nor2_1
XLM1 DECM MQN MN PHRB VDD VSS sg13g2_nor3_1
XLM2 MQN MP DECM VDD VSS sg13g2_nor2_1

* Decision line wire loads, 100 um to the logic
XWDECL DECL VSS cparasitic C=10f
XWDECH DECH VSS cparasitic C=10f
XWDECM DECM VSS cparasitic C=10f

* Operating point guesses for the signal path, the op-amps and the decision latches
* From 0 V, Newton drove the rppd segments past the model's vmax, and at ss_cold every stage
* up to the transient fallback was needed. Every net that sits near VCM in both modes starts
* there. The op-amp internals and the bias cell's NMOS side start halfway between their
* values in RESET at ss_cold and at ff with -40 C, because those of ss_cold alone needed
* source stepping at ff. The bias cell's PMOS side starts below VDD, because at 1.32 V a
* fixed guess needed source stepping. The benches add the logic nets of their own mode. The
* NOR latches hold their state while the strobe is low and start cleared.
.nodeset v(XFILT.XA1.DP)=0.355 v(XFILT.XA1.DN)=0.355 v(XFILT.XA1.QP)=0.355 v(XFILT.XA1.QN)=0.355 v(XFILT.XA1.VCMS)=0.355
+ v(XFILT.XA1.TAIL)=0.78 v(XFILT.XA1.XP)=0.43 v(XFILT.XA1.XN)=0.43 v(XFILT.XA1.ZP)=0.43 v(XFILT.XA1.ZN)=0.43 v(XFILT.XA1.VCMC)=0.41 v(XFILT.XA1.CMT)=0.84 v(XFILT.XA1.VBL)=0.38 v(XFILT.XA1.CMD)=0.41
.nodeset v(XFILT.XA2.DP)=0.355 v(XFILT.XA2.DN)=0.355 v(XFILT.XA2.QP)=0.355 v(XFILT.XA2.QN)=0.355 v(XFILT.XA2.VCMS)=0.355
+ v(XFILT.XA2.TAIL)=0.78 v(XFILT.XA2.XP)=0.43 v(XFILT.XA2.XN)=0.43 v(XFILT.XA2.ZP)=0.43 v(XFILT.XA2.ZN)=0.43 v(XFILT.XA2.VCMC)=0.41 v(XFILT.XA2.CMT)=0.84 v(XFILT.XA2.VBL)=0.38 v(XFILT.XA2.CMD)=0.41
.nodeset v(XFILT.XA3.DP)=0.355 v(XFILT.XA3.DN)=0.355 v(XFILT.XA3.QP)=0.355 v(XFILT.XA3.QN)=0.355 v(XFILT.XA3.VCMS)=0.355
+ v(XFILT.XA3.TAIL)=0.78 v(XFILT.XA3.XP)=0.43 v(XFILT.XA3.XN)=0.43 v(XFILT.XA3.ZP)=0.43 v(XFILT.XA3.ZN)=0.43 v(XFILT.XA3.VCMC)=0.41 v(XFILT.XA3.CMT)=0.84 v(XFILT.XA3.VBL)=0.38 v(XFILT.XA3.CMD)=0.41
.nodeset v(XFILT.XA4.DP)=0.355 v(XFILT.XA4.DN)=0.355 v(XFILT.XA4.QP)=0.355 v(XFILT.XA4.QN)=0.355 v(XFILT.XA4.VCMS)=0.355
+ v(XFILT.XA4.TAIL)=0.78 v(XFILT.XA4.XP)=0.43 v(XFILT.XA4.XN)=0.43 v(XFILT.XA4.ZP)=0.43 v(XFILT.XA4.ZN)=0.43 v(XFILT.XA4.VCMC)=0.41 v(XFILT.XA4.CMT)=0.84 v(XFILT.XA4.VBL)=0.38 v(XFILT.XA4.CMD)=0.41
.nodeset v(XFILT.XA5.DP)=0.355 v(XFILT.XA5.DN)=0.355 v(XFILT.XA5.QP)=0.355 v(XFILT.XA5.QN)=0.355 v(XFILT.XA5.VCMS)=0.355
+ v(XFILT.XA5.TAIL)=0.78 v(XFILT.XA5.XP)=0.43 v(XFILT.XA5.XN)=0.43 v(XFILT.XA5.ZP)=0.43 v(XFILT.XA5.ZN)=0.43 v(XFILT.XA5.VCMC)=0.41 v(XFILT.XA5.CMT)=0.84 v(XFILT.XA5.VBL)=0.38 v(XFILT.XA5.CMD)=0.41
.nodeset v(XREP.XA.DP)=0.355 v(XREP.XA.DN)=0.355 v(XREP.XA.QP)=0.355 v(XREP.XA.QN)=0.355 v(XREP.XA.VCMS)=0.355
+ v(XREP.XA.TAIL)=0.78 v(XREP.XA.XP)=0.43 v(XREP.XA.XN)=0.43 v(XREP.XA.ZP)=0.43 v(XREP.XA.ZN)=0.43 v(XREP.XA.VCMC)=0.41 v(XREP.XA.CMT)=0.84 v(XREP.XA.VBL)=0.38 v(XREP.XA.CMD)=0.41
.nodeset v(XFILT.OP1)=0.355 v(XFILT.ON1)=0.355 v(XFILT.OP2)=0.355 v(XFILT.ON2)=0.355 v(XFILT.OP3)=0.355 v(XFILT.ON3)=0.355 v(XFILT.OP4)=0.355 v(XFILT.ON4)=0.355 v(OUTP)=0.355 v(OUTN)=0.355
.nodeset v(XFILT.VP1)=0.355 v(XFILT.VN1)=0.355 v(XFILT.VP2)=0.355 v(XFILT.VN2)=0.355 v(XFILT.VP3)=0.355 v(XFILT.VN3)=0.355 v(XFILT.VP4)=0.355 v(XFILT.VN4)=0.355 v(XFILT.VP5)=0.355 v(XFILT.VN5)=0.355
.nodeset v(VOUTP)=0.355 v(VOUTN)=0.355 v(XREP.VGP)=0.355 v(XREP.VGN)=0.355
+ v(XREP.CPP)=0.35 v(XREP.CPN)=0.35 v(XREP.GSP)=0.355 v(XREP.GSN)=0.355
.nodeset v(XBIAS.VN)=0.335 v(XBIAS.VP)={vdd-0.42} v(XBIAS.VR)={vdd-0.05}
.nodeset v(DECL)=0 v(LQN)={vdd} v(DECH)=0 v(HQN)={vdd} v(DECM)=0 v(MQN)={vdd}

.ends puktune_core
