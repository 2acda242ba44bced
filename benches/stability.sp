Op-amp loop stability in the filter and the replica
.include spice/puktune_core.spice

* Core at code 0
v0dd d0 0 {vdd}
v0cm s0cm 0 0.35
r0cm s0cm m0 20
r0ip s0cm i0p 50
r0in s0cm i0n 50
v0rp s0rp 0 0.55
r0rp s0rp x0rp 10
v0rn s0rn 0 0.15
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
xc0 d0 0 i0p i0n o0p o0n m0 x0rp x0rn x0lp x0ln x0hp x0hn x0mp x0mn ms1 ms2 ms3 mlow
+ lo lo lo lo lo lo lo lo lo lo hi lo lo lo q0l q0h q0m puktune_core

* Core at code 31
v31dd d31 0 {vdd}
v31cm s31cm 0 0.35
r31cm s31cm m31 20
r31ip s31cm i31p 50
r31in s31cm i31n 50
v31rp s31rp 0 0.55
r31rp s31rp x31rp 10
v31rn s31rn 0 0.15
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
xc31 d31 0 i31p i31n o31p o31n m31 x31rp x31rn x31lp x31ln x31hp x31hn x31mp x31mn ms1 ms2 ms3 mlow
+ hi hi hi hi hi mlow mlow mlow mlow mlow hi lo lo lo q31l q31h q31m puktune_core

* Static logic, for one mode and the replica in reset with its bias on
* The supplies and logic levels are ideal, because a series resistance in the
* supply makes Newton need hundreds of iterations for the operating point.
* The mode's string switches and LOW, 2.1 MHz unless the bench sets them
.param ms1=1 ms2=0 ms3=0 mlow=0
vlo lo 0 0
vhi hi 0 {vdd}
vms1 ms1 0 {ms1*vdd}
vms2 ms2 0 {ms2*vdd}
vms3 ms3 0 {ms3*vdd}
vmlow mlow 0 {mlow*vdd}

* Loop probes
* Each op-amp has a probe resistor between its second-stage drain (dp, dn)
* and its load side (qp, qn), where the CMFB also senses. A zero-volt source
* across it and a current source into the load side give Middlebrook's
* double injection at a point that both the differential and the
* common-mode loop pass.
vp0_1 xc0.xfilt.xa1.dp xc0.xfilt.xa1.qp dc 0 ac 0
vn0_1 xc0.xfilt.xa1.dn xc0.xfilt.xa1.qn dc 0 ac 0
ip0_1 0 xc0.xfilt.xa1.qp dc 0 ac 0
in0_1 0 xc0.xfilt.xa1.qn dc 0 ac 0
vp0_2 xc0.xfilt.xa2.dp xc0.xfilt.xa2.qp dc 0 ac 0
vn0_2 xc0.xfilt.xa2.dn xc0.xfilt.xa2.qn dc 0 ac 0
ip0_2 0 xc0.xfilt.xa2.qp dc 0 ac 0
in0_2 0 xc0.xfilt.xa2.qn dc 0 ac 0
vp0_3 xc0.xfilt.xa3.dp xc0.xfilt.xa3.qp dc 0 ac 0
vn0_3 xc0.xfilt.xa3.dn xc0.xfilt.xa3.qn dc 0 ac 0
ip0_3 0 xc0.xfilt.xa3.qp dc 0 ac 0
in0_3 0 xc0.xfilt.xa3.qn dc 0 ac 0
vp0_4 xc0.xfilt.xa4.dp xc0.xfilt.xa4.qp dc 0 ac 0
vn0_4 xc0.xfilt.xa4.dn xc0.xfilt.xa4.qn dc 0 ac 0
ip0_4 0 xc0.xfilt.xa4.qp dc 0 ac 0
in0_4 0 xc0.xfilt.xa4.qn dc 0 ac 0
vp0_5 xc0.xfilt.xa5.dp xc0.xfilt.xa5.qp dc 0 ac 0
vn0_5 xc0.xfilt.xa5.dn xc0.xfilt.xa5.qn dc 0 ac 0
ip0_5 0 xc0.xfilt.xa5.qp dc 0 ac 0
in0_5 0 xc0.xfilt.xa5.qn dc 0 ac 0
vp0_6 xc0.xrep.xa.dp xc0.xrep.xa.qp dc 0 ac 0
vn0_6 xc0.xrep.xa.dn xc0.xrep.xa.qn dc 0 ac 0
ip0_6 0 xc0.xrep.xa.qp dc 0 ac 0
in0_6 0 xc0.xrep.xa.qn dc 0 ac 0
vp31_1 xc31.xfilt.xa1.dp xc31.xfilt.xa1.qp dc 0 ac 0
vn31_1 xc31.xfilt.xa1.dn xc31.xfilt.xa1.qn dc 0 ac 0
ip31_1 0 xc31.xfilt.xa1.qp dc 0 ac 0
in31_1 0 xc31.xfilt.xa1.qn dc 0 ac 0
vp31_2 xc31.xfilt.xa2.dp xc31.xfilt.xa2.qp dc 0 ac 0
vn31_2 xc31.xfilt.xa2.dn xc31.xfilt.xa2.qn dc 0 ac 0
ip31_2 0 xc31.xfilt.xa2.qp dc 0 ac 0
in31_2 0 xc31.xfilt.xa2.qn dc 0 ac 0
vp31_3 xc31.xfilt.xa3.dp xc31.xfilt.xa3.qp dc 0 ac 0
vn31_3 xc31.xfilt.xa3.dn xc31.xfilt.xa3.qn dc 0 ac 0
ip31_3 0 xc31.xfilt.xa3.qp dc 0 ac 0
in31_3 0 xc31.xfilt.xa3.qn dc 0 ac 0
vp31_4 xc31.xfilt.xa4.dp xc31.xfilt.xa4.qp dc 0 ac 0
vn31_4 xc31.xfilt.xa4.dn xc31.xfilt.xa4.qn dc 0 ac 0
ip31_4 0 xc31.xfilt.xa4.qp dc 0 ac 0
in31_4 0 xc31.xfilt.xa4.qn dc 0 ac 0
vp31_5 xc31.xfilt.xa5.dp xc31.xfilt.xa5.qp dc 0 ac 0
vn31_5 xc31.xfilt.xa5.dn xc31.xfilt.xa5.qn dc 0 ac 0
ip31_5 0 xc31.xfilt.xa5.qp dc 0 ac 0
in31_5 0 xc31.xfilt.xa5.qn dc 0 ac 0
vp31_6 xc31.xrep.xa.dp xc31.xrep.xa.qp dc 0 ac 0
vn31_6 xc31.xrep.xa.dn xc31.xrep.xa.qn dc 0 ac 0
ip31_6 0 xc31.xrep.xa.qp dc 0 ac 0
in31_6 0 xc31.xrep.xa.qn dc 0 ac 0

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
.nodeset v(xc0.l0)=0 v(xc0.l1)=0 v(xc0.l2)=0 v(xc0.l3)=0 v(xc0.l4)=0
+ v(xc0.l0n)={vdd} v(xc0.l1n)={vdd} v(xc0.l2n)={vdd} v(xc0.l3n)={vdd} v(xc0.l4n)={vdd}
.nodeset v(xc0.s1b)={ms1*vdd} v(xc0.s2b)={ms2*vdd} v(xc0.s3b)={ms3*vdd} v(xc0.lowb)={mlow*vdd} v(xc0.lown)={(1-mlow)*vdd}
+ v(xc0.eng)={ms1*vdd} v(xc0.phrb)={vdd} v(xc0.phrn)=0 v(xc0.phib)=0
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
.nodeset v(xc31.l0)={mlow*vdd} v(xc31.l1)={mlow*vdd} v(xc31.l2)={mlow*vdd} v(xc31.l3)={mlow*vdd} v(xc31.l4)={mlow*vdd}
+ v(xc31.l0n)={(1-mlow)*vdd} v(xc31.l1n)={(1-mlow)*vdd} v(xc31.l2n)={(1-mlow)*vdd} v(xc31.l3n)={(1-mlow)*vdd} v(xc31.l4n)={(1-mlow)*vdd}
.nodeset v(xc31.s1b)={ms1*vdd} v(xc31.s2b)={ms2*vdd} v(xc31.s3b)={ms3*vdd} v(xc31.lowb)={mlow*vdd} v(xc31.lown)={(1-mlow)*vdd}
+ v(xc31.eng)={ms1*vdd} v(xc31.phrb)={vdd} v(xc31.phrn)=0 v(xc31.phib)=0
+ v(xc31.strbb)=0 v(xc31.rboffb)=0 v(xc31.xrep.enr)={vdd}
.nodeset v(q31l)=0 v(q31h)=0 v(q31m)=0 v(xc31.lqn)={vdd} v(xc31.hqn)={vdd} v(xc31.mqn)={vdd}

* KLU: 91 s instead of 132 s at tt with the extracted op-amps, and the same margins
.option klu
* The kit's rppd sheet resistance and MIM area capacitance of this run, printed with the figures
.csparam kit_rsh={rsh_rppd} kit_carea={cap_carea}

.control
set num_threads=1
echo "info: rppd sheet resistance $&kit_rsh ohm, MIM area capacitance $&kit_carea F/um2"

* Name the probe nodes, int1 to int5 then the replica
set dp0 = ( xc0.xfilt.xa1.dp xc0.xfilt.xa2.dp xc0.xfilt.xa3.dp xc0.xfilt.xa4.dp xc0.xfilt.xa5.dp xc0.xrep.xa.dp )
set dn0 = ( xc0.xfilt.xa1.dn xc0.xfilt.xa2.dn xc0.xfilt.xa3.dn xc0.xfilt.xa4.dn xc0.xfilt.xa5.dn xc0.xrep.xa.dn )
set qp0 = ( xc0.xfilt.xa1.qp xc0.xfilt.xa2.qp xc0.xfilt.xa3.qp xc0.xfilt.xa4.qp xc0.xfilt.xa5.qp xc0.xrep.xa.qp )
set qn0 = ( xc0.xfilt.xa1.qn xc0.xfilt.xa2.qn xc0.xfilt.xa3.qn xc0.xfilt.xa4.qn xc0.xfilt.xa5.qn xc0.xrep.xa.qn )
set inp0 = ( xc0.xfilt.vp1 xc0.xfilt.vp2 xc0.xfilt.vp3 xc0.xfilt.vp4 xc0.xfilt.vp5 xc0.xrep.vgp )
set inn0 = ( xc0.xfilt.vn1 xc0.xfilt.vn2 xc0.xfilt.vn3 xc0.xfilt.vn4 xc0.xfilt.vn5 xc0.xrep.vgn )
set dp31 = ( xc31.xfilt.xa1.dp xc31.xfilt.xa2.dp xc31.xfilt.xa3.dp xc31.xfilt.xa4.dp xc31.xfilt.xa5.dp xc31.xrep.xa.dp )
set dn31 = ( xc31.xfilt.xa1.dn xc31.xfilt.xa2.dn xc31.xfilt.xa3.dn xc31.xfilt.xa4.dn xc31.xfilt.xa5.dn xc31.xrep.xa.dn )
set qp31 = ( xc31.xfilt.xa1.qp xc31.xfilt.xa2.qp xc31.xfilt.xa3.qp xc31.xfilt.xa4.qp xc31.xfilt.xa5.qp xc31.xrep.xa.qp )
set qn31 = ( xc31.xfilt.xa1.qn xc31.xfilt.xa2.qn xc31.xfilt.xa3.qn xc31.xfilt.xa4.qn xc31.xfilt.xa5.qn xc31.xrep.xa.qn )
set inp31 = ( xc31.xfilt.vp1 xc31.xfilt.vp2 xc31.xfilt.vp3 xc31.xfilt.vp4 xc31.xfilt.vp5 xc31.xrep.vgp )
set inn31 = ( xc31.xfilt.vn1 xc31.xfilt.vn2 xc31.xfilt.vn3 xc31.xfilt.vn4 xc31.xfilt.vn5 xc31.xrep.vgn )
set labels = ( int1 int2 int3 int4 int5 replica )

* Check the operating point
op
let cm0 = v(xc0.xfilt.op3)
let cm31 = v(xc31.xrep.xa.qp)
echo "info: output common mode, int3 at code 0 = $&cm0 V, replica at code 31 = $&cm31 V"

* Differential (sign -1) and common-mode (sign 1) loop at every op-amp
* Both cores are probed in the same run, because they share no node but
* ideal sources. Deleting every plot after a probe keeps the voltage run as
* ac1 and the current run as ac2.
foreach pos 1 2 3 4 5 6
  foreach sign -1 1
    * Ten points a decade from 100 kHz gave every margin within 0.1 deg of twenty from 10 kHz at tt
    alter vp0_$pos acmag=1
    alter vn0_$pos acmag=$sign
    alter vp31_$pos acmag=1
    alter vn31_$pos acmag=$sign
    ac dec 10 1e5 3e9
    alter vp0_$pos acmag=0
    alter vn0_$pos acmag=0
    alter vp31_$pos acmag=0
    alter vn31_$pos acmag=0
    let vgain0 = -(v($dp0[$pos]) + $sign*v($dn0[$pos]))/(v($qp0[$pos]) + $sign*v($qn0[$pos]))
    let vgain31 = -(v($dp31[$pos]) + $sign*v($dn31[$pos]))/(v($qp31[$pos]) + $sign*v($qn31[$pos]))
    let amp0 = (v($dp0[$pos]) + $sign*v($dn0[$pos]))/(v($inp0[$pos]) + $sign*v($inn0[$pos]))
    let amp31 = (v($dp31[$pos]) + $sign*v($dn31[$pos]))/(v($inp31[$pos]) + $sign*v($inn31[$pos]))

    alter ip0_$pos acmag=1
    alter in0_$pos acmag=$sign
    alter ip31_$pos acmag=1
    alter in31_$pos acmag=$sign
    ac dec 10 1e5 3e9
    alter ip0_$pos acmag=0
    alter in0_$pos acmag=0
    alter ip31_$pos acmag=0
    alter in31_$pos acmag=0
    let ret0 = i(vp0_$pos) + $sign*i(vn0_$pos)
    let ret31 = i(vp31_$pos) + $sign*i(vn31_$pos)
    let igain0 = -ret0/(ret0 + 1 + $sign*$sign)
    let igain31 = -ret31/(ret31 + 1 + $sign*$sign)

    * Combine both injections (Middlebrook)
    let loop0 = (ac1.vgain0*igain0 - 1)/(ac1.vgain0 + igain0 + 2)
    let loop31 = (ac1.vgain31*igain31 - 1)/(ac1.vgain31 + igain31 + 2)
    let logf = log10(real(frequency))
    let kgbw = 0
    while real(frequency[kgbw]) lt 2e6
      let kgbw = kgbw + 1
    end

    foreach code 0 31
      let loop = loop$code
      let mag = db(loop)
      let phase = 180/pi*cph(loop)
      let npoints = length(mag)

      * Keep the worst margin over every 0 dB crossing
      * A loop without a crossing, or below 0 dB from the start, gives 0 deg.
      let margin = 0
      let ugf = 0
      let crossings = 0
      let j = 1
      while j < npoints
        if ((mag[j-1] ge 0) and (mag[j] lt 0)) or ((mag[j-1] lt 0) and (mag[j] ge 0))
          let part = mag[j-1]/(mag[j-1] - mag[j])
          let cross = 180 - abs(phase[j-1] + part*(phase[j] - phase[j-1]))
          if crossings eq 0
            let margin = cross
            let ugf = 10^(logf[j-1] + part*(logf[j] - logf[j-1]))/1e6
          end
          if cross lt margin
            let margin = cross
          end
          let crossings = crossings + 1
        end
        let j = j + 1
      end
      if mag[0] lt 0
        let margin = 0
      end
      let low = mag[0]

      if $sign lt 0
        echo "dm_pm_$labels[$pos]_code{$code}_deg = $&margin"
        echo "dm_ugf_$labels[$pos]_code{$code}_mhz = $&ugf"
        echo "info: $labels[$pos] code $code, loop gain at 100 kHz $&low dB, $&crossings crossings"
        echo "dm_pm_deg = $&margin"
        if $pos lt 6
          * Report the loaded op-amp gain, input to second-stage drain
          let opgain = ac1.amp$code
          let dcgain = db(opgain[0])
          let gbw = abs(opgain[kgbw])*real(frequency[kgbw])/1e6
          let opdb = db(opgain)
          let unity = 0
          let j = 1
          while j < npoints
            if (opdb[j-1] ge 0) and (opdb[j] lt 0) and (unity eq 0)
              let part = opdb[j-1]/(opdb[j-1] - opdb[j])
              let unity = 10^(logf[j-1] + part*(logf[j] - logf[j-1]))/1e6
            end
            let j = j + 1
          end
          echo "info: $labels[$pos] code $code, op-amp gain $&dcgain dB at 100 kHz, gain-bandwidth $&gbw MHz at 2 MHz, unity gain at $&unity MHz"
        end
      else
        echo "cm_pm_$labels[$pos]_code{$code}_deg = $&margin"
        echo "cm_ugf_$labels[$pos]_code{$code}_mhz = $&ugf"
        echo "info: $labels[$pos] code $code, common-mode loop gain at 100 kHz $&low dB, $&crossings crossings"
        echo "cm_pm_deg = $&margin"
      end
    end
    destroy all
  end
end
.endc
.end
