Comparator threshold and replica offset
.include spice/puktune_core.spice
* KLU, as in tune, where Sparse 1.3 took six times longer with the extracted op-amps, and the
* same 1 TOhm shunt at every node that one mismatch sample of tune needed for its operating point
.option method=gear klu rshunt=1e12
* The kit's rppd sheet resistance and MIM area capacitance of this run, printed with the figures
.csparam kit_rsh={rsh_rppd} kit_carea={cap_carea}

* Comparator ramp
* The VCOMP side rises by 0.1 mV per strobe from RefM - 3 mV to RefM + 3 mV.
.param refm=0.2497 span=3m step=0.1m period=62.5n first=100n
.param strobes={2*span/step} ramp_end={first + strobes*period}
.csparam refm={refm} span={span} step={step} period={period} first={first} strobes={strobes}
.csparam ramp_stop={first + strobes*period + period} logic_half={vdd/2}

vcmpdd cvdd 0 {vdd}
vcmpp scp 0 pwl(0 {0.35 + (refm - span)/2} {first} {0.35 + (refm - span)/2} {ramp_end} {0.35 + (refm + span)/2})
vcmpn scn 0 pwl(0 {0.35 - (refm - span)/2} {first} {0.35 - (refm - span)/2} {ramp_end} {0.35 - (refm + span)/2})
* The replica output in HOLD measured 70 ohm at 10 MHz and 220 ohm near 100 MHz.
rcmpp scp cvp 200
rcmpn scn cvn 200
vclp sclp 0 0.4669
vcln scln 0 0.2331
vchp schp 0 0.4819
vchn schn 0 0.2181
vcmp scmp 0 0.47485
vcmn scmn 0 0.22515
rclp sclp crlp 100
rcln scln crln 100
rchp schp crhp 100
rchn schn crhn 100
rcmp scmp crmp 100
rcmn scmn crmn 100

* Bias with its comparator branch on
* The op-amp branches sink from the supply.
vcrb cboff 0 0
xcbias cvdd 0 cboff cvdd cvdd cvdd cvdd cvdd cvdd cibc bias

* Strobe through the core's buffer into all three comparators
vcst cstsrc 0 pulse(0 {vdd} {first} 100p 100p {period/2 - 100p} {period})
xcsb cstrb cstsrc cvdd 0 sg13g2_buf_4
xcl cvdd 0 cvp cvn crlp crln cstrb cibc clp cln cmp
xch cvdd 0 cvp cvn crhp crhn cstrb cibc chp chn cmp
xcm cvdd 0 cvp cvn crmp crmn cstrb cibc cmp cmn cmp
.nodeset v(cibc)=0.7
.nodeset v(xcl.t1)=0.8 v(xcl.t2)=0.6 v(xcl.t3)=0.8
.nodeset v(xch.t1)=0.8 v(xch.t2)=0.6 v(xch.t3)=0.8
.nodeset v(xcm.t1)=0.8 v(xcm.t2)=0.6 v(xcm.t3)=0.8

* Decision latches as in the core, started low
xcll1 cdecl clqn cln cvdd 0 sg13g2_nor2_1
xcll2 clqn clp cdecl cvdd 0 sg13g2_nor2_1
xclh1 cdech chqn chn cvdd 0 sg13g2_nor2_1
xclh2 chqn chp cdech cvdd 0 sg13g2_nor2_1
xclm1 cdecm cmqn cmn cvdd 0 sg13g2_nor2_1
xclm2 cmqn cmp cdecm cvdd 0 sg13g2_nor2_1
.nodeset v(cdecl)=0 v(clqn)={vdd} v(cdech)=0 v(chqn)={vdd} v(cdecm)=0 v(cmqn)={vdd}

* Replica sequence
* RESET until 250 ns, INTEGRATE for one clock period, then HOLD with the
* strobe at its middle, as the logic drives them.
.param clock=62.5n reset_end=250n edge=100p
.csparam reset_end={reset_end} strobe_time={reset_end + 1.5*clock}
vrdd rvdd 0 {vdd}
vrcm srcm 0 0.35
rrcm srcm rvcm 20
vrrp srrp 0 0.35
rrrp srrp rvrp 10
vrrn srrn 0 0.35
rrrn srrn rvrn 10
vrlp srlp 0 0.4669
rrlp srlp rrlp 100
vrln srln 0 0.2331
rrln srln rrln 100
vrhp srhp 0 0.4819
rrhp srhp rrhp 100
vrhn srhn 0 0.2181
rrhn srhn rrhn 100
vrmp srmp 0 0.47485
rrmp srmp rrmp 100
vrmn srmn 0 0.22515
rrmn srmn rrmn 100
rrip srcm rinp 50
rrin srcm rinn 50

* Logic pins through kit buffers, code 12 in the 2.1 MHz mode
vrlo rlo 0 0
vrhi rhi 0 {vdd}
vrphr rphrsrc 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + edge} 0 {reset_end + 2*clock} 0 {reset_end + 2*clock + edge} {vdd})
vrphi rphisrc 0 pwl(0 0 {reset_end} 0 {reset_end + edge} {vdd} {reset_end + clock} {vdd} {reset_end + clock + edge} 0)
vrstb rstbsrc 0 pwl(0 0 {reset_end + 1.5*clock} 0 {reset_end + 1.5*clock + edge} {vdd} {reset_end + 2.5*clock} {vdd} {reset_end + 2.5*clock + edge} 0)
xrbphr rphr rphrsrc rvdd 0 sg13g2_buf_2
xrbphi rphi rphisrc rvdd 0 sg13g2_buf_2
xrbstb rstrb rstbsrc rvdd 0 sg13g2_buf_2
xrbrb rrboff rlo rvdd 0 sg13g2_buf_2
xrbmode rmode rlo rvdd 0 sg13g2_buf_2
xrbc4 rcode4 rlo rvdd 0 sg13g2_buf_2
xrbc3 rcode3 rhi rvdd 0 sg13g2_buf_2
xrbc2 rcode2 rhi rvdd 0 sg13g2_buf_2
xrbc1 rcode1 rlo rvdd 0 sg13g2_buf_2
xrbc0 rcode0 rlo rvdd 0 sg13g2_buf_2

* Core with the output pin load
xr rvdd 0 rinp rinn routp routn rvcm rvrp rvrn rrlp rrln rrhp rrhn rrmp rrmn rmode
+ rcode4 rcode3 rcode2 rcode1 rcode0 rphr rphi rstrb rrboff rdecl rdech rdecm puktune_core
cr1 routp 0 2p
cr2 routn 0 2p
rr3 routp routn 50k
.nodeset v(rdecl)=0 v(xr.lqn)={vdd} v(rdech)=0 v(xr.hqn)={vdd} v(rdecm)=0 v(xr.mqn)={vdd}

.control
set num_threads=1
echo "info: rppd sheet resistance $&kit_rsh ohm, MIM area capacitance $&kit_carea F/um2"
save cvp cvn cstrb cdecm xr.voutp xr.voutn

* A step limit of 2 ns let the latch flip back and forth over 1 mV of ramp at
* ff_hot, and 0.5 ns gives one clean crossing.
tran 1n $&ramp_stop 0 0.5n
let reached = time[length(time) - 1]
let valid = reached ge ramp_stop - 1n
if valid eq 0
  echo "error: the transient stopped at $&reached s"
end

* Replica offset in unity gain at the end of RESET, and VCOMP at the strobe
let at_reset = reset_end - 1n
meas tran reset_p find v(xr.voutp) at=$&at_reset
meas tran reset_n find v(xr.voutn) at=$&at_reset
let replica_offset = 1e3*(reset_p - reset_n)
meas tran strobe_p find v(xr.voutp) at=$&strobe_time
meas tran strobe_n find v(xr.voutn) at=$&strobe_time
let replica_zero = 1e3*(strobe_p - strobe_n)
echo "replica_offset_mv = $&replica_offset"
echo "replica_zero_mv = $&replica_zero"

* Measure the strobe's kick on the replica output
let vcomp = 1e3*(v(xr.voutp) - v(xr.voutn))
let after = (time gt strobe_time) and (time lt strobe_time + 10n)
let kick = vecmax(abs(vcomp - replica_zero)*after)
echo "info: replica VCOMP moved by at most $&kick mV in the 10 ns after the strobe"

* Read each decision late in its strobe
let decisions = vector(strobes + 1)
let k = 0
while k le strobes
  let read_time = first + k*period + 25n
  let decision = -1
  meas tran decision find v(cdecm) at=$&read_time
  if decision lt 0
    let valid = 0
  end
  let decisions[k] = decision gt logic_half
  let k = k + 1
end

* Count the decision changes and find the first rise
let flips = 0
let rising = 0
let k = 1
while k le strobes
  if decisions[k] ne decisions[k - 1]
    let flips = flips + 1
  end
  if (rising eq 0) and (decisions[k] eq 1) and (decisions[k - 1] eq 0)
    let rising = k
  end
  let k = k + 1
end

* Take the threshold halfway between the last low and the first high decision
* A ramp that starts high or never turns high has no crossing, and the figure
* is left out so that the run fails.
if (valid eq 0) or (decisions[0] eq 1) or (rising eq 0)
  echo "error: no comparator crossing within RefM +- $&span V"
else
  let offset = 1e3*(-span + (rising - 0.5)*step)
  let crossing_strobe = first + rising*period
  meas tran decided when v(cdecm)=$&logic_half rise=1 from=$&crossing_strobe
  let delay = 1e9*(decided - crossing_strobe)
  echo "info: comparator decision changed $&flips times along the ramp"
  echo "info: at the crossing the decision latch set $&delay ns after the strobe source"
  echo "cmp_offset_mv = $&offset"
end
.endc
.end
