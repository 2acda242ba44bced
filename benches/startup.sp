Power-up of the bias, the filter and the replica
.include spice/puktune_core.spice
* KLU, as in tune, where Sparse 1.3 took six times longer with the extracted op-amps
.option method=gear reltol=1e-4 klu
* The kit's rppd sheet resistance and MIM area capacitance of this run, printed with the figures
.csparam kit_rsh={rsh_rppd} kit_carea={cap_carea}

* Supply ramp
* VDD rises linearly over 10 us after 1 us at zero, as from an on-chip
* regulator with soft start, and reaches 90% at 10 us.
.param ramp_start=1u ramp_time=10u
.csparam supply_t90={ramp_start+0.9*ramp_time}
vsupply ssup 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
rsupply ssup vdd 0.1
csupply vdd 0 1n

* Pins at their reset levels: code 12, 2.1 MHz mode, replica in reset
* The high inputs follow the supply, as the outputs of the logic do.
rcode4 0 code4 100
rcode3 vdd code3 100
rcode2 vdd code2 100
rcode1 0 code1 100
rcode0 0 code0 100
rphr vdd phr 100
rphi 0 phi 100
rstrb 0 strb 100
rrboff 0 rboff 100
rs1 vdd s1 100
rs2 0 s2 100
rs3 0 s3 100
rlow 0 low 100
rlcode4 0 lcode4 100
rlcode3 0 lcode3 100
rlcode2 0 lcode2 100
rlcode1 0 lcode1 100
rlcode0 0 lcode0 100

* References and the filter input
vcm scm 0 0.35
rcm scm vcm 20
rinp scm inp 50
rinn scm inn 50
vrefp srefp 0 0.55
rrefp srefp vrefp 10
vrefn srefn 0 0.15
rrefn srefn vrefn 10
vreflp sreflp 0 0.4681
rreflp sreflp reflp 100
vrefln srefln 0 0.2319
rrefln srefln refln 100
vrefhp srefhp 0 0.4832
rrefhp srefhp refhp 100
vrefhn srefhn 0 0.2168
rrefhn srefhn refhn 100
vrefmp srefmp 0 0.4761
rrefmp srefmp refmp 100
vrefmn srefmn 0 0.2239
rrefmn srefmn refmn 100

* Core with the output pin load
xc vdd 0 inp inn outp outn vcm vrefp vrefn reflp refln refhp refhn refmp refmn s1 s2 s3 low
+ code4 code3 code2 code1 code0 lcode4 lcode3 lcode2 lcode1 lcode0 phr phi strb rboff decl dech decm puktune_core
coutp outp 0 2p
coutn outn 0 2p
rout outp outn 50k

.control
set num_threads=1
echo "info: rppd sheet resistance $&kit_rsh ohm, MIM area capacitance $&kit_carea F/um2"

save vdd xc.xfilt.op1 xc.xfilt.on1 xc.xfilt.op2 xc.xfilt.on2 xc.xfilt.op3 xc.xfilt.on3
+ xc.xfilt.op4 xc.xfilt.on4 outp outn xc.voutp xc.voutn
+ @n.xc.xbias.xm5.nsg13_lv_nmos[ids] @n.xc.xbias.xm6.nsg13_lv_nmos[ids]
+ @n.xc.xbias.xm7.nsg13_lv_nmos[ids] @n.xc.xbias.xm8.nsg13_lv_nmos[ids]
+ @n.xc.xbias.xm9.nsg13_lv_nmos[ids] @n.xc.xbias.xm10.nsg13_lv_nmos[ids]
* Start with every node at 0 V, as at power-up
tran 5n 40u 0 20n uic

* Bias current of every op-amp, taken at its mirror device in the bias cell
* The op-amp's own devices are renumbered once it is extracted, while bias stays a schematic.
let bias1 = abs(@n.xc.xbias.xm5.nsg13_lv_nmos[ids])
let bias2 = abs(@n.xc.xbias.xm6.nsg13_lv_nmos[ids])
let bias3 = abs(@n.xc.xbias.xm7.nsg13_lv_nmos[ids])
let bias4 = abs(@n.xc.xbias.xm8.nsg13_lv_nmos[ids])
let bias5 = abs(@n.xc.xbias.xm9.nsg13_lv_nmos[ids])
let bias6 = abs(@n.xc.xbias.xm10.nsg13_lv_nmos[ids])

* Output common mode of every op-amp
let common1 = (v(xc.xfilt.op1) + v(xc.xfilt.on1))/2
let common2 = (v(xc.xfilt.op2) + v(xc.xfilt.on2))/2
let common3 = (v(xc.xfilt.op3) + v(xc.xfilt.on3))/2
let common4 = (v(xc.xfilt.op4) + v(xc.xfilt.on4))/2
let common5 = (v(outp) + v(outn))/2
let common6 = (v(xc.voutp) + v(xc.voutn))/2

* Last time that any of them is outside its band around the final value
* A bias that stays off, or a CMFB that does not hold VCM, gives 1000 us.
let last = length(time) - 1
let t90 = supply_t90
let latest = 0
let started = 1
set labels = ( int1 int2 int3 int4 int5 replica )
foreach k 1 2 3 4 5 6
  let current = bias$k
  let common = common$k
  let current_end = current[last]
  let common_end = common[last]
  let current_out = vecmax((abs(current - current_end) gt 0.01*current_end)*time)
  let common_out = vecmax((abs(common - common_end) gt 5e-3)*time)
  if current_out gt latest
    let latest = current_out
  end
  if common_out gt latest
    let latest = common_out
  end
  if (current_end lt 3e-6) or (abs(common_end - 0.35) gt 30e-3)
    let started = 0
  end
  let current_ua = current_end*1e6
  let current_us = (current_out - t90)*1e6
  let common_us = (common_out - t90)*1e6
  echo "info: $labels[$k] bias $&current_ua uA settled at $&current_us us, output common mode $&common_end V settled at $&common_us us"
end

let settle = (latest - t90)*1e6
if started eq 0
  let settle = 1000
end
echo "settle_us = $&settle"
.endc
.end
