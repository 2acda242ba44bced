Output common mode of every op-amp
.include spice/puktune_core.spice
* KLU, as in tune, where Sparse 1.3 took six times longer with the extracted op-amps
.option method=gear reltol=1e-4 klu
* The kit's rppd sheet resistance and MIM area capacitance of this run, printed with the figures
.csparam kit_rsh={rsh_rppd} kit_carea={cap_carea}

* Replica reference for about 250 mV of VCOMP at each code
* VCOMP = VREF T / (R C), with C2 at codes 0 and 31 (7.30 and 13.82 pF at tt) and the
* 10 kOhm string, both scaled to this run's sheet values.
.param period=62.5n edge=100p reset_end=62.5n
.param rc_scale={rsh_rppd/260*cap_carea/1.5e-15}
.param vref0={0.25*10k*7.30p/period*rc_scale} vref31={0.25*10k*13.82p/period*rc_scale}
.csparam vref0={vref0} vref31={vref31} strobe_time={reset_end + 1.5*period}

* Core at code 0
v0dd d0 0 {vdd}
v0cm s0cm 0 0.35
r0cm s0cm m0 20
r0ip s0cm i0p 50
r0in s0cm i0n 50
v0rp s0rp 0 {0.35 + vref0/2}
r0rp s0rp x0rp 10
v0rn s0rn 0 {0.35 - vref0/2}
r0rn s0rn x0rn 10
v0lp s0lp 0 0.4681
r0lp s0lp x0lp 100
v0ln s0ln 0 0.2319
r0ln s0ln x0ln 100
v0hp s0hp 0 0.4832
r0hp s0hp x0hp 100
v0hn s0hn 0 0.2168
r0hn s0hn x0hn 100
v0mp s0mp 0 0.4761
r0mp s0mp x0mp 100
v0mn s0mn 0 0.2239
r0mn s0mn x0mn 100
c0op o0p 0 2p
c0on o0n 0 2p
r0o o0p o0n 50k
xc0 d0 0 i0p i0n o0p o0n m0 x0rp x0rn x0lp x0ln x0hp x0hn x0mp x0mn hi lo lo lo
+ lo lo lo lo lo lo lo lo lo lo p0r p0i lo lo q0l q0h q0m puktune_core

* Core at code 31
v31dd d31 0 {vdd}
v31cm s31cm 0 0.35
r31cm s31cm m31 20
r31ip s31cm i31p 50
r31in s31cm i31n 50
v31rp s31rp 0 {0.35 + vref31/2}
r31rp s31rp x31rp 10
v31rn s31rn 0 {0.35 - vref31/2}
r31rn s31rn x31rn 10
v31lp s31lp 0 0.4681
r31lp s31lp x31lp 100
v31ln s31ln 0 0.2319
r31ln s31ln x31ln 100
v31hp s31hp 0 0.4832
r31hp s31hp x31hp 100
v31hn s31hn 0 0.2168
r31hn s31hn x31hn 100
v31mp s31mp 0 0.4761
r31mp s31mp x31mp 100
v31mn s31mn 0 0.2239
r31mn s31mn x31mn 100
c31op o31p 0 2p
c31on o31n 0 2p
r31o o31p o31n 50k
xc31 d31 0 i31p i31n o31p o31n m31 x31rp x31rn x31lp x31ln x31hp x31hn x31mp x31mn hi lo lo lo
+ hi hi hi hi hi lo lo lo lo lo p31r p31i lo lo q31l q31h q31m puktune_core

* Static logic, for the 2.1 MHz mode with the replica's bias on
* The supplies and logic levels are ideal, as in the stability deck.
vlo lo 0 0
vhi hi 0 {vdd}

* Replica phases: RESET, one period of INTEGRATE, then HOLD, with the logic's edges
* The operating point is taken in RESET, so the replica starts settled.
vphr sphr 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + edge} 0)
vphi sphi 0 pwl(0 0 {reset_end} 0 {reset_end + edge} {vdd} {reset_end + period} {vdd} {reset_end + period + edge} 0)
r0r sphr p0r 100
r0i sphi p0i 100
r31r sphr p31r 100
r31i sphi p31i 100

* Operating point guesses
* Newton from zero fails at most corners, and gmin stepping leaves the
* decision latches metastable, which then costs source stepping in every
* analysis. Every node of the signal path is set to VCM, and the logic to its
* static level.
.nodeset v(xc0.xfilt.xa1.dp)=0.35 v(xc0.xfilt.xa1.dn)=0.35 v(xc0.xfilt.xa1.qp)=0.35 v(xc0.xfilt.xa1.qn)=0.35 v(xc0.xfilt.xa1.vcms)=0.35
+ v(xc0.xfilt.xa1.tail)=0.8 v(xc0.xfilt.xa1.xp)=0.45 v(xc0.xfilt.xa1.xn)=0.45 v(xc0.xfilt.xa1.vcmc)=0.44 v(xc0.xfilt.xa1.cmt)=0.87
.nodeset v(xc0.xfilt.xa2.dp)=0.35 v(xc0.xfilt.xa2.dn)=0.35 v(xc0.xfilt.xa2.qp)=0.35 v(xc0.xfilt.xa2.qn)=0.35 v(xc0.xfilt.xa2.vcms)=0.35
+ v(xc0.xfilt.xa2.tail)=0.8 v(xc0.xfilt.xa2.xp)=0.45 v(xc0.xfilt.xa2.xn)=0.45 v(xc0.xfilt.xa2.vcmc)=0.44 v(xc0.xfilt.xa2.cmt)=0.87
.nodeset v(xc0.xfilt.xa3.dp)=0.35 v(xc0.xfilt.xa3.dn)=0.35 v(xc0.xfilt.xa3.qp)=0.35 v(xc0.xfilt.xa3.qn)=0.35 v(xc0.xfilt.xa3.vcms)=0.35
+ v(xc0.xfilt.xa3.tail)=0.8 v(xc0.xfilt.xa3.xp)=0.45 v(xc0.xfilt.xa3.xn)=0.45 v(xc0.xfilt.xa3.vcmc)=0.44 v(xc0.xfilt.xa3.cmt)=0.87
.nodeset v(xc0.xfilt.xa4.dp)=0.35 v(xc0.xfilt.xa4.dn)=0.35 v(xc0.xfilt.xa4.qp)=0.35 v(xc0.xfilt.xa4.qn)=0.35 v(xc0.xfilt.xa4.vcms)=0.35
+ v(xc0.xfilt.xa4.tail)=0.8 v(xc0.xfilt.xa4.xp)=0.45 v(xc0.xfilt.xa4.xn)=0.45 v(xc0.xfilt.xa4.vcmc)=0.44 v(xc0.xfilt.xa4.cmt)=0.87
.nodeset v(xc0.xfilt.xa5.dp)=0.35 v(xc0.xfilt.xa5.dn)=0.35 v(xc0.xfilt.xa5.qp)=0.35 v(xc0.xfilt.xa5.qn)=0.35 v(xc0.xfilt.xa5.vcms)=0.35
+ v(xc0.xfilt.xa5.tail)=0.8 v(xc0.xfilt.xa5.xp)=0.45 v(xc0.xfilt.xa5.xn)=0.45 v(xc0.xfilt.xa5.vcmc)=0.44 v(xc0.xfilt.xa5.cmt)=0.87
.nodeset v(xc0.xrep.xa.dp)=0.35 v(xc0.xrep.xa.dn)=0.35 v(xc0.xrep.xa.qp)=0.35 v(xc0.xrep.xa.qn)=0.35 v(xc0.xrep.xa.vcms)=0.35
+ v(xc0.xrep.xa.tail)=0.8 v(xc0.xrep.xa.xp)=0.45 v(xc0.xrep.xa.xn)=0.45 v(xc0.xrep.xa.vcmc)=0.44 v(xc0.xrep.xa.cmt)=0.87
.nodeset v(xc0.xfilt.op1)=0.35 v(xc0.xfilt.on1)=0.35 v(xc0.xfilt.op2)=0.35 v(xc0.xfilt.on2)=0.35 v(xc0.xfilt.op3)=0.35 v(xc0.xfilt.on3)=0.35 v(xc0.xfilt.op4)=0.35 v(xc0.xfilt.on4)=0.35
+ v(o0p)=0.35 v(o0n)=0.35
.nodeset v(xc0.xfilt.vp1)=0.35 v(xc0.xfilt.vn1)=0.35 v(xc0.xfilt.vp2)=0.35 v(xc0.xfilt.vn2)=0.35 v(xc0.xfilt.vp3)=0.35 v(xc0.xfilt.vn3)=0.35 v(xc0.xfilt.vp4)=0.35 v(xc0.xfilt.vn4)=0.35 v(xc0.xfilt.vp5)=0.35 v(xc0.xfilt.vn5)=0.35
.nodeset v(xc0.voutp)=0.35 v(xc0.voutn)=0.35 v(xc0.xrep.vgp)=0.35 v(xc0.xrep.vgn)=0.35
+ v(xc0.xrep.cpp)=0.35 v(xc0.xrep.cpn)=0.35 v(xc0.xrep.gsp)=0.35 v(xc0.xrep.gsn)=0.35
.nodeset v(xc0.b0)=0 v(xc0.b1)=0 v(xc0.b2)=0 v(xc0.b3)=0 v(xc0.b4)=0
+ v(xc0.b0n)={vdd} v(xc0.b1n)={vdd} v(xc0.b2n)={vdd} v(xc0.b3n)={vdd} v(xc0.b4n)={vdd}
.nodeset v(xc0.s1b)={vdd} v(xc0.s2b)=0 v(xc0.s3b)=0 v(xc0.lowb)=0 v(xc0.lown)={vdd} v(xc0.eng)=0 v(xc0.phrb)={vdd} v(xc0.phrn)=0 v(xc0.phib)=0
+ v(xc0.strbb)=0 v(xc0.rboffb)=0 v(xc0.xrep.enr)={vdd}
.nodeset v(q0l)=0 v(q0h)=0 v(q0m)=0 v(xc0.lqn)={vdd} v(xc0.hqn)={vdd} v(xc0.mqn)={vdd}
.nodeset v(xc31.xfilt.xa1.dp)=0.35 v(xc31.xfilt.xa1.dn)=0.35 v(xc31.xfilt.xa1.qp)=0.35 v(xc31.xfilt.xa1.qn)=0.35 v(xc31.xfilt.xa1.vcms)=0.35
+ v(xc31.xfilt.xa1.tail)=0.8 v(xc31.xfilt.xa1.xp)=0.45 v(xc31.xfilt.xa1.xn)=0.45 v(xc31.xfilt.xa1.vcmc)=0.44 v(xc31.xfilt.xa1.cmt)=0.87
.nodeset v(xc31.xfilt.xa2.dp)=0.35 v(xc31.xfilt.xa2.dn)=0.35 v(xc31.xfilt.xa2.qp)=0.35 v(xc31.xfilt.xa2.qn)=0.35 v(xc31.xfilt.xa2.vcms)=0.35
+ v(xc31.xfilt.xa2.tail)=0.8 v(xc31.xfilt.xa2.xp)=0.45 v(xc31.xfilt.xa2.xn)=0.45 v(xc31.xfilt.xa2.vcmc)=0.44 v(xc31.xfilt.xa2.cmt)=0.87
.nodeset v(xc31.xfilt.xa3.dp)=0.35 v(xc31.xfilt.xa3.dn)=0.35 v(xc31.xfilt.xa3.qp)=0.35 v(xc31.xfilt.xa3.qn)=0.35 v(xc31.xfilt.xa3.vcms)=0.35
+ v(xc31.xfilt.xa3.tail)=0.8 v(xc31.xfilt.xa3.xp)=0.45 v(xc31.xfilt.xa3.xn)=0.45 v(xc31.xfilt.xa3.vcmc)=0.44 v(xc31.xfilt.xa3.cmt)=0.87
.nodeset v(xc31.xfilt.xa4.dp)=0.35 v(xc31.xfilt.xa4.dn)=0.35 v(xc31.xfilt.xa4.qp)=0.35 v(xc31.xfilt.xa4.qn)=0.35 v(xc31.xfilt.xa4.vcms)=0.35
+ v(xc31.xfilt.xa4.tail)=0.8 v(xc31.xfilt.xa4.xp)=0.45 v(xc31.xfilt.xa4.xn)=0.45 v(xc31.xfilt.xa4.vcmc)=0.44 v(xc31.xfilt.xa4.cmt)=0.87
.nodeset v(xc31.xfilt.xa5.dp)=0.35 v(xc31.xfilt.xa5.dn)=0.35 v(xc31.xfilt.xa5.qp)=0.35 v(xc31.xfilt.xa5.qn)=0.35 v(xc31.xfilt.xa5.vcms)=0.35
+ v(xc31.xfilt.xa5.tail)=0.8 v(xc31.xfilt.xa5.xp)=0.45 v(xc31.xfilt.xa5.xn)=0.45 v(xc31.xfilt.xa5.vcmc)=0.44 v(xc31.xfilt.xa5.cmt)=0.87
.nodeset v(xc31.xrep.xa.dp)=0.35 v(xc31.xrep.xa.dn)=0.35 v(xc31.xrep.xa.qp)=0.35 v(xc31.xrep.xa.qn)=0.35 v(xc31.xrep.xa.vcms)=0.35
+ v(xc31.xrep.xa.tail)=0.8 v(xc31.xrep.xa.xp)=0.45 v(xc31.xrep.xa.xn)=0.45 v(xc31.xrep.xa.vcmc)=0.44 v(xc31.xrep.xa.cmt)=0.87
.nodeset v(xc31.xfilt.op1)=0.35 v(xc31.xfilt.on1)=0.35 v(xc31.xfilt.op2)=0.35 v(xc31.xfilt.on2)=0.35 v(xc31.xfilt.op3)=0.35 v(xc31.xfilt.on3)=0.35 v(xc31.xfilt.op4)=0.35 v(xc31.xfilt.on4)=0.35
+ v(o31p)=0.35 v(o31n)=0.35
.nodeset v(xc31.xfilt.vp1)=0.35 v(xc31.xfilt.vn1)=0.35 v(xc31.xfilt.vp2)=0.35 v(xc31.xfilt.vn2)=0.35 v(xc31.xfilt.vp3)=0.35 v(xc31.xfilt.vn3)=0.35 v(xc31.xfilt.vp4)=0.35 v(xc31.xfilt.vn4)=0.35 v(xc31.xfilt.vp5)=0.35 v(xc31.xfilt.vn5)=0.35
.nodeset v(xc31.voutp)=0.35 v(xc31.voutn)=0.35 v(xc31.xrep.vgp)=0.35 v(xc31.xrep.vgn)=0.35
+ v(xc31.xrep.cpp)=0.35 v(xc31.xrep.cpn)=0.35 v(xc31.xrep.gsp)=0.35 v(xc31.xrep.gsn)=0.35
.nodeset v(xc31.b0)={vdd} v(xc31.b1)={vdd} v(xc31.b2)={vdd} v(xc31.b3)={vdd} v(xc31.b4)={vdd}
+ v(xc31.b0n)=0 v(xc31.b1n)=0 v(xc31.b2n)=0 v(xc31.b3n)=0 v(xc31.b4n)=0
.nodeset v(xc31.s1b)={vdd} v(xc31.s2b)=0 v(xc31.s3b)=0 v(xc31.lowb)=0 v(xc31.lown)={vdd} v(xc31.eng)=0 v(xc31.phrb)={vdd} v(xc31.phrn)=0 v(xc31.phib)=0
+ v(xc31.strbb)=0 v(xc31.rboffb)=0 v(xc31.xrep.enr)={vdd}
.nodeset v(q31l)=0 v(q31h)=0 v(q31m)=0 v(xc31.lqn)={vdd} v(xc31.hqn)={vdd} v(xc31.mqn)={vdd}

.control
set num_threads=1
echo "info: rppd sheet resistance $&kit_rsh ohm, MIM area capacitance $&kit_carea F/um2"
echo "info: replica reference $&vref0 V at code 0 and $&vref31 V at code 31"

save m0 m31 xc0.xfilt.op1 xc0.xfilt.on1 xc0.xfilt.op2 xc0.xfilt.on2 xc0.xfilt.op3 xc0.xfilt.on3
+ xc0.xfilt.op4 xc0.xfilt.on4 o0p o0n xc0.voutp xc0.voutn
+ xc31.xfilt.op1 xc31.xfilt.on1 xc31.xfilt.op2 xc31.xfilt.on2 xc31.xfilt.op3 xc31.xfilt.on3
+ xc31.xfilt.op4 xc31.xfilt.on4 o31p o31n xc31.voutp xc31.voutn
* RESET for 62.5 ns, INTEGRATE for one period, and half a period past the strobe
tran 0.1n 187.5n 0 0.5n

* Integrators at the operating point, the replica at the strobe in HOLD
* The strobe sample is found by index, because a failed meas would keep an old value.
let strobe = strobe_time
let j = 0
while time[j] lt strobe
  let j = j + 1
end
set labels = ( int1 int2 int3 int4 int5 )
foreach code 0 31
  set positive = ( xc{$code}.xfilt.op1 xc{$code}.xfilt.op2 xc{$code}.xfilt.op3 xc{$code}.xfilt.op4 o{$code}p )
  set negative = ( xc{$code}.xfilt.on1 xc{$code}.xfilt.on2 xc{$code}.xfilt.on3 xc{$code}.xfilt.on4 o{$code}n )
  foreach k 1 2 3 4 5
    let common = (v($positive[$k]) + v($negative[$k]))/2 - v(m{$code})
    let error = abs(common[0])*1e3
    echo "output_cm_$labels[$k]_code{$code}_mv = $&error"
    echo "output_cm_mv = $&error"
  end
  let held_p = v(xc{$code}.voutp)
  let held_n = v(xc{$code}.voutn)
  let held_cm = v(m{$code})
  let vcomp = (held_p[j] - held_n[j])*1e3
  let error = abs((held_p[j] + held_n[j])/2 - held_cm[j])*1e3
  let at = time[j]*1e9
  echo "info: replica code $code, VCOMP $&vcomp mV in HOLD at $&at ns"
  echo "output_cm_replica_code{$code}_mv = $&error"
  echo "output_cm_mv = $&error"
end
.endc
.end
