Drawn op-amp in the loop of the fifth integrator

* Bank, string and bias copied from capbank_c1, rstring and bias
* The configuration of the drawn op-amp lists the op-amp alone, so the parts
* of its loop are written out here with the kit's devices.
.subckt loop_bank VG OUT B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS
XR0 OUT NF VSS rppd w=4e-6 l=2.154e-6 m=1 b=0
XC0 VG NF cap_cmim w=82.128e-6 l=82.128e-6 m=1
XCP0 NF VSS cparasitic C=50.653f
XR1 OUT N0 VSS rppd w=0.5e-6 l=9.382e-6 m=1 b=0
XC1 X0 N0 cap_cmim w=13.889e-6 l=13.889e-6 m=1
XMS0 VG B0 X0 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMH0 X0 B0N OUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCX0 X0 VSS cparasitic C=3f
XCN0 N0 VSS cparasitic C=2.458f
XR2 OUT N1 VSS rppd w=0.5e-6 l=4.553e-6 m=1 b=0
XC2 X1 N1 cap_cmim w=19.665e-6 l=19.665e-6 m=1
XMS1 VG B1 X1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMH1 X1 B1N OUT VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XCX1 X1 VSS cparasitic C=3f
XCN1 N1 VSS cparasitic C=3.916f
XR3 OUT N2 VSS rppd w=0.5e-6 l=2.139e-6 m=1 b=0
XC3 X2 N2 cap_cmim w=27.832e-6 l=27.832e-6 m=1
XMS2 VG B2 X2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMH2 X2 B2N OUT VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XCX2 X2 VSS cparasitic C=3f
XCN2 N2 VSS cparasitic C=6.832f
XR4 OUT N3 VSS rppd w=1e-6 l=2.114e-6 m=1 b=0
XC4 X3 N3 cap_cmim w=39.383e-6 l=39.383e-6 m=1
XMS3 VG B3 X3 VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMH3 X3 B3N OUT VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XCX3 X3 VSS cparasitic C=3f
XCN3 N3 VSS cparasitic C=12.664f
XR5 OUT N4 VSS rppd w=2e-6 l=2.101e-6 m=1 b=0
XC5 X4 N4 cap_cmim w=55.717e-6 l=55.717e-6 m=1
XMS4 VG B4 X4 VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMH4 X4 B4N OUT VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCX4 X4 VSS cparasitic C=3f
XCN4 N4 VSS cparasitic C=24.328f
XCW1 VG VSS cparasitic C=20f
XCW2 OUT VSS cparasitic C=20f
.ends loop_bank

.subckt loop_string A B EN VSS
XRA A M VSS rppd w=1e-6 l=38.651e-6 m=1 b=0
XRB M B VSS rppd w=1e-6 l=68.349e-6 m=1 b=0
XMEN M EN B VSS sg13_lv_nmos w=100u l=0.13u ng=20 m=1
XCW1 M VSS cparasitic C=5f
XCW2 B VSS cparasitic C=5f
.ends loop_string

.subckt loop_bias VDD VSS IB
XM1 VP VP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=2 m=1
XM2 VN VP VR VR sg13_lv_pmos w=96u l=0.5u ng=8 m=1
XR1 VDD VR VSS rppd w=1u l=27.6u m=1 b=0
XM3 VP VN VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XM4 VN VN VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XM9 IB VN VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XM14 SU VSS VDD VDD sg13_lv_pmos w=0.5u l=40u ng=1 m=1
XM15 SU VN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XM16 VP SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XC1 VN VSS cparasitic C=20f
XC2 VP VSS cparasitic C=10f
XC3 VR VSS cparasitic C=5f
.ends loop_bias

* Fifth integrator with its pin load
* The strings from the fourth integrator end at VCM, which stands in for its
* low-impedance output. EN is high for the 2.1 MHz mode.
.subckt int5 VDD VSS VCM B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N EN
XBIAS VDD VSS IB loop_bias
XA VDD VSS VP VN OUTP OUTN VCM IB opamp
XCP VN OUTP B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS loop_bank
XCN VP OUTN B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS loop_bank
XR4P VCM VP EN VSS loop_string
XR4N VCM VN EN VSS loop_string
XR5P OUTP VN EN VSS loop_string
XR5N OUTN VP EN VSS loop_string
COP OUTP 0 2p
CON OUTN 0 2p
ROUT OUTP OUTN 50k
.ends int5

* Supplies and static levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vcm scm 0 0.35
rcm scm vcm 20

* Codes 0 and 31
x0 vdd 0 vcm lo lo lo lo lo hi hi hi hi hi hi int5
x31 vdd 0 vcm hi hi hi hi hi lo lo lo lo lo hi int5

* Loop probes across the probe resistor from DP to QP
vp0 x0.xa.dp x0.xa.qp dc 0 ac 0
vn0 x0.xa.dn x0.xa.qn dc 0 ac 0
ip0 0 x0.xa.qp dc 0 ac 0
in0 0 x0.xa.qn dc 0 ac 0
vp31 x31.xa.dp x31.xa.qp dc 0 ac 0
vn31 x31.xa.dn x31.xa.qn dc 0 ac 0
ip31 0 x31.xa.qp dc 0 ac 0
in31 0 x31.xa.qn dc 0 ac 0

* Operating point guesses, as in the stability bench
.nodeset v(x0.xa.dp)=0.35 v(x0.xa.dn)=0.35 v(x0.xa.qp)=0.35 v(x0.xa.qn)=0.35 v(x0.xa.vcms)=0.35
+ v(x0.xa.tail)=0.8 v(x0.xa.xp)=0.45 v(x0.xa.xn)=0.45 v(x0.xa.vcmc)=0.44 v(x0.xa.cmt)=0.87
+ v(x0.vp)=0.35 v(x0.vn)=0.35 v(x0.outp)=0.35 v(x0.outn)=0.35
.nodeset v(x31.xa.dp)=0.35 v(x31.xa.dn)=0.35 v(x31.xa.qp)=0.35 v(x31.xa.qn)=0.35 v(x31.xa.vcms)=0.35
+ v(x31.xa.tail)=0.8 v(x31.xa.xp)=0.45 v(x31.xa.xn)=0.45 v(x31.xa.vcmc)=0.44 v(x31.xa.cmt)=0.87
+ v(x31.vp)=0.35 v(x31.vn)=0.35 v(x31.outp)=0.35 v(x31.outn)=0.35

.control
set num_threads=1

op
let cm = v(x0.outp)
let ib = i(vdd)
echo "info: output common mode at code 0 = $&cm V"

* Differential (sign -1) and common-mode (sign 1) loop
foreach sign -1 1
  alter vp0 acmag=1
  alter vn0 acmag=$sign
  alter vp31 acmag=1
  alter vn31 acmag=$sign
  ac dec 20 1e4 3e9
  alter vp0 acmag=0
  alter vn0 acmag=0
  alter vp31 acmag=0
  alter vn31 acmag=0
  let vgain0 = -(v(x0.xa.dp) + $sign*v(x0.xa.dn))/(v(x0.xa.qp) + $sign*v(x0.xa.qn))
  let vgain31 = -(v(x31.xa.dp) + $sign*v(x31.xa.dn))/(v(x31.xa.qp) + $sign*v(x31.xa.qn))
  let amp0 = (v(x0.xa.dp) + $sign*v(x0.xa.dn))/(v(x0.vp) + $sign*v(x0.vn))
  let amp31 = (v(x31.xa.dp) + $sign*v(x31.xa.dn))/(v(x31.vp) + $sign*v(x31.vn))

  alter ip0 acmag=1
  alter in0 acmag=$sign
  alter ip31 acmag=1
  alter in31 acmag=$sign
  ac dec 20 1e4 3e9
  alter ip0 acmag=0
  alter in0 acmag=0
  alter ip31 acmag=0
  alter in31 acmag=0
  let ret0 = i(vp0) + $sign*i(vn0)
  let ret31 = i(vp31) + $sign*i(vn31)
  let igain0 = -ret0/(ret0 + 1 + $sign*$sign)
  let igain31 = -ret31/(ret31 + 1 + $sign*$sign)

  * Combine both injections (Middlebrook)
  let loop0 = (ac1.vgain0*igain0 - 1)/(ac1.vgain0 + igain0 + 2)
  let loop31 = (ac1.vgain31*igain31 - 1)/(ac1.vgain31 + igain31 + 2)
  let logf = log10(real(frequency))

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
      let opgain = ac1.amp$code
      let dcgain = db(opgain[0])
      echo "dm_pm_deg = $&margin"
      echo "dm_ugf_code{$code}_mhz = $&ugf"
      echo "dc_gain_code{$code}_db = $&dcgain"
      echo "info: code $code, loop gain at 10 kHz $&low dB, $&crossings crossings"
    else
      echo "cm_pm_deg = $&margin"
      echo "cm_ugf_code{$code}_mhz = $&ugf"
      echo "info: code $code, common-mode loop gain at 10 kHz $&low dB, $&crossings crossings"
    end
  end
  destroy all
end
.endc
.end
