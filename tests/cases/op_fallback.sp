Operating point that falls back on purpose
* Newton, gmin stepping and source stepping are all switched off, so ngspice can only reach
* the operating point by its transient fallback.
vsupply a 0 {vdd}
rseries a b 1
dclamp b 0 clamp
.model clamp d is=1e-14
.option noopiter gminsteps=0 srcsteps=0

.control
op
let clamp_v = v(b)
echo "clamp_v = $&clamp_v"
.endc
.end
