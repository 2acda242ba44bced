Comparator preamplifier headroom
.option klu
* Signal common mode less VCM, moved with --at dcm=0.02
.param dcm=0

vdd vdd 0 {vdd}
vcrb rboff 0 0
xbias vdd 0 rboff vdd vdd vdd vdd vdd vdd ibc bias
.nodeset v(ibc)=0.65

* Each comparator at its own threshold, signal pair at VCM + dcm
vstrb strb 0 0
vlp lp 0 {0.35 + dcm + 0.1181}
vln ln 0 {0.35 + dcm - 0.1181}
vrlp rlp 0 0.4681
vrln rln 0 0.2319
vxl lpx lp 0
xl vdd 0 lpx ln rlp rln strb ibc olp oln cmp
vhp hp 0 {0.35 + dcm + 0.1332}
vhn hn 0 {0.35 + dcm - 0.1332}
vrhp rhp 0 0.4832
vrhn rhn 0 0.2168
vxh hpx hp 0
xh vdd 0 hpx hn rhp rhn strb ibc ohp ohn cmp
vmp mp 0 {0.35 + dcm + 0.1261}
vmn mn 0 {0.35 + dcm - 0.1261}
vrmp rmp 0 0.4761
vrmn rmn 0 0.2239
vxm mpx mp 0
xm vdd 0 mpx mn rmp rmn strb ibc omp omn cmp

.control
set num_threads=1
op

* Sense branch of the comparator bias
let isense = 1e6*@n.xbias.xm19.nsg13_lv_pmos[ids]
let iref = 1e6*@n.xbias.xm20.nsg13_lv_pmos[ids]
let vsense = @n.xbias.xm19.nsg13_lv_pmos[vgs]
echo "info: sense $&isense uA at VSG $&vsense V, reference $&iref uA"
let sink_margin = @n.xbias.xm17.nsg13_lv_nmos[vds] - @n.xbias.xm17.nsg13_lv_nmos[vdss]
let follower_margin = @n.xbias.xm20.nsg13_lv_pmos[vds] - @n.xbias.xm20.nsg13_lv_pmos[vdss]
echo "info: sense sink margin $&sink_margin V, follower margin $&follower_margin V"

* Drain-source voltage of every input device, and each tail's margin over its saturation voltage
let xl_xm1 = @n.xl.xm1.nsg13_lv_pmos[vds]
let xl_xm2 = @n.xl.xm2.nsg13_lv_pmos[vds]
let xl_xm3 = @n.xl.xm3.nsg13_lv_pmos[vds]
let xl_xm4 = @n.xl.xm4.nsg13_lv_pmos[vds]
let xl_xm5 = @n.xl.xm5.nsg13_lv_pmos[vds]
let xl_xm6 = @n.xl.xm6.nsg13_lv_pmos[vds]
let xl_xmt1 = @n.xl.xmt1.nsg13_lv_pmos[vds] - @n.xl.xmt1.nsg13_lv_pmos[vdss]
let xl_xmt2 = @n.xl.xmt2.nsg13_lv_pmos[vds] - @n.xl.xmt2.nsg13_lv_pmos[vdss]
let xl_xmt3 = @n.xl.xmt3.nsg13_lv_pmos[vds] - @n.xl.xmt3.nsg13_lv_pmos[vdss]
let xl_first = 1e3*min(xl_xm1, min(xl_xm2, min(xl_xm3, xl_xm4)))
let xl_second = 1e3*min(xl_xm5, xl_xm6)
let xl_tail = 1e3*min(xl_xmt1, min(xl_xmt2, xl_xmt3))
let xl_itail = 1e6*@n.xl.xmt1.nsg13_lv_pmos[ids]
echo "info: xl vds M1 to M6 $&xl_xm1 $&xl_xm2 $&xl_xm3 $&xl_xm4 $&xl_xm5 $&xl_xm6 V, tail margins $&xl_xmt1 $&xl_xmt2 $&xl_xmt3 V, tail $&xl_itail uA"
let xh_xm1 = @n.xh.xm1.nsg13_lv_pmos[vds]
let xh_xm2 = @n.xh.xm2.nsg13_lv_pmos[vds]
let xh_xm3 = @n.xh.xm3.nsg13_lv_pmos[vds]
let xh_xm4 = @n.xh.xm4.nsg13_lv_pmos[vds]
let xh_xm5 = @n.xh.xm5.nsg13_lv_pmos[vds]
let xh_xm6 = @n.xh.xm6.nsg13_lv_pmos[vds]
let xh_xmt1 = @n.xh.xmt1.nsg13_lv_pmos[vds] - @n.xh.xmt1.nsg13_lv_pmos[vdss]
let xh_xmt2 = @n.xh.xmt2.nsg13_lv_pmos[vds] - @n.xh.xmt2.nsg13_lv_pmos[vdss]
let xh_xmt3 = @n.xh.xmt3.nsg13_lv_pmos[vds] - @n.xh.xmt3.nsg13_lv_pmos[vdss]
let xh_first = 1e3*min(xh_xm1, min(xh_xm2, min(xh_xm3, xh_xm4)))
let xh_second = 1e3*min(xh_xm5, xh_xm6)
let xh_tail = 1e3*min(xh_xmt1, min(xh_xmt2, xh_xmt3))
let xh_itail = 1e6*@n.xh.xmt1.nsg13_lv_pmos[ids]
echo "info: xh vds M1 to M6 $&xh_xm1 $&xh_xm2 $&xh_xm3 $&xh_xm4 $&xh_xm5 $&xh_xm6 V, tail margins $&xh_xmt1 $&xh_xmt2 $&xh_xmt3 V, tail $&xh_itail uA"
let xm_xm1 = @n.xm.xm1.nsg13_lv_pmos[vds]
let xm_xm2 = @n.xm.xm2.nsg13_lv_pmos[vds]
let xm_xm3 = @n.xm.xm3.nsg13_lv_pmos[vds]
let xm_xm4 = @n.xm.xm4.nsg13_lv_pmos[vds]
let xm_xm5 = @n.xm.xm5.nsg13_lv_pmos[vds]
let xm_xm6 = @n.xm.xm6.nsg13_lv_pmos[vds]
let xm_xmt1 = @n.xm.xmt1.nsg13_lv_pmos[vds] - @n.xm.xmt1.nsg13_lv_pmos[vdss]
let xm_xmt2 = @n.xm.xmt2.nsg13_lv_pmos[vds] - @n.xm.xmt2.nsg13_lv_pmos[vdss]
let xm_xmt3 = @n.xm.xmt3.nsg13_lv_pmos[vds] - @n.xm.xmt3.nsg13_lv_pmos[vdss]
let xm_first = 1e3*min(xm_xm1, min(xm_xm2, min(xm_xm3, xm_xm4)))
let xm_second = 1e3*min(xm_xm5, xm_xm6)
let xm_tail = 1e3*min(xm_xmt1, min(xm_xmt2, xm_xmt3))
let xm_itail = 1e6*@n.xm.xmt1.nsg13_lv_pmos[ids]
echo "info: xm vds M1 to M6 $&xm_xm1 $&xm_xm2 $&xm_xm3 $&xm_xm4 $&xm_xm5 $&xm_xm6 V, tail margins $&xm_xmt1 $&xm_xmt2 $&xm_xmt3 V, tail $&xm_itail uA"

* Worst of the three comparators
let first_mv = min(xl_first, min(xh_first, xm_first))
let second_mv = min(xl_second, min(xh_second, xm_second))
let tail_mv = min(xl_tail, min(xh_tail, xm_tail))
echo "first_vds_mv = $&first_mv"
echo "second_vds_mv = $&second_mv"
echo "tail_margin_mv = $&tail_mv"


* Preamplifier gain of each stage, from 0.5 mV on the signal input
let xl_s1 = v(xl.s1p) - v(xl.s1n)
let xl_s2 = v(xl.s2p) - v(xl.s2n)
let xh_s1 = v(xh.s1p) - v(xh.s1n)
let xh_s2 = v(xh.s2p) - v(xh.s2n)
let xm_s1 = v(xm.s1p) - v(xm.s1n)
let xm_s2 = v(xm.s2p) - v(xm.s2n)
alter vxl dc=0.5m
alter vxh dc=0.5m
alter vxm dc=0.5m
op
let xl_first_gain = (v(xl.s1p) - v(xl.s1n) - op1.xl_s1)/0.5m
let xl_gain = (v(xl.s2p) - v(xl.s2n) - op1.xl_s2)/0.5m
let xl_second_gain = xl_gain/xl_first_gain
echo "info: xl gain $&xl_first_gain then $&xl_second_gain, preamplifier $&xl_gain"
let xh_first_gain = (v(xh.s1p) - v(xh.s1n) - op1.xh_s1)/0.5m
let xh_gain = (v(xh.s2p) - v(xh.s2n) - op1.xh_s2)/0.5m
let xh_second_gain = xh_gain/xh_first_gain
echo "info: xh gain $&xh_first_gain then $&xh_second_gain, preamplifier $&xh_gain"
let xm_first_gain = (v(xm.s1p) - v(xm.s1n) - op1.xm_s1)/0.5m
let xm_gain = (v(xm.s2p) - v(xm.s2n) - op1.xm_s2)/0.5m
let xm_second_gain = xm_gain/xm_first_gain
echo "info: xm gain $&xm_first_gain then $&xm_second_gain, preamplifier $&xm_gain"
let gain = min(xl_gain, min(xh_gain, xm_gain))
echo "preamplifier_gain = $&gain"
.endc
.end
