# puktune

puktune is a self-tuning, fully differential fifth-order active-RC Chebyshev low-pass channel filter for the receive path of a wireless microcontroller, on IHP SG13G2 with sg13_lv devices and one supply of 1.08 to 1.32 V. A static MODE pin selects a 2.1 MHz or a 760 kHz cutoff. After reset, a replica integrator and three comparators measure the RC product of the die, and the tuning logic writes a 5-bit capacitor code into every integrator. The code then holds until the next reset.

```
              MODE                        CODE[4:0] (all banks)
               |                                |
 INP/INN -> [R matrix] -> INT1 -> INT2 -> INT3 -> INT4 -> INT5 -> OUTP/OUTN
               leapfrog feedback between neighbours, terminations on INT1 and INT5

 VREFP/N -> [rstring] -> replica (opamp, capbank_c2) -> VCOMP -> 3 x cmp -> tune_ctrl
                                    REFL, REFH, REFM --------^        (SystemVerilog)
 bias (constant gm) -> six op-amps           CLK 16 MHz, RST_N -> tune_ctrl -> CODE, LOCK
```

## Results

Every figure below comes from transistor-level schematics (xschem netlists with estimated wire loads), with the tuning logic acting through d_cosim in the same ngspice run. Nothing has been drawn or extracted yet. The figures are those of `signoff run signoff/puktune.toml` (fixed seeds) on the design as committed with this table.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Tuned cutoff, 2.1 MHz mode | 1.995 to 2.205 MHz | 2.088 MHz | 2.088 MHz | 2.089 MHz | 2.112 MHz |
| Tuned cutoff, 760 kHz mode | 722 to 798 kHz | 770.4 kHz | 774.2 kHz | 756.2 kHz | 763.0 kHz |
| Passband ripple, 2.1 MHz mode | at most 1 dB | 0.53 dB | 0.64 dB | 0.60 dB | 0.57 dB |
| Passband ripple, 760 kHz mode | at most 1 dB | 0.52 dB | 0.58 dB | 0.56 dB | 0.54 dB |
| Attenuation at 3 fc, 2.1 MHz mode | at least 50 dB | 63.9 dB | 64.0 dB | 63.8 dB | 63.4 dB |
| Attenuation at 3 fc, 760 kHz mode | at least 50 dB | 63.3 dB | 63.1 dB | 64.0 dB | 63.7 dB |
| Lock, reference cycles | at most 64 | 28 | 31 | 34 | 28 |
| Supply current after lock, 2.1 MHz mode | at most 6 mA at tt | 4.45 mA | | | |
| Differential loop phase margin, worst op-amp | at least 60° | 74.8° | 75.9° | 69.9° | 70.8° |
| CMFB loop phase margin, worst op-amp | at least 45° | 57.1° | 65.1° | 49.6° | 55.1° |
| Start-up settling after the supply ramp | at most 10 µs | 0.72 µs | 0.78 µs | 0.63 µs | 0.71 µs |
| Tuned code, 2.1 / 760 kHz mode | | 11 / 11 | 0 / 0 | 28 / 29 | 11 / 12 |
| Input noise, schematic op-amp | see below | 45.5 nV/√Hz | 42.8 nV/√Hz | 46.4 nV/√Hz | 53.0 nV/√Hz |

With 16 mismatch samples at tt, the 2.1 MHz mode locked codes 9 to 14 and the cutoff ranged from 1.959 to 2.179 MHz, so one sample misses the limit. The 760 kHz mode ranged from 722.6 to 786.6 kHz and met it. The spread comes from the comparator's offset, which is about six times its budget, and this row is on the pending list.

The noise limit of 60 nV/√Hz applies to the extracted op-amp, which does not exist yet. The schematic figure is printed as `noise_2m1_schematic_nv` and judges nothing. The supply current is specified at tt only.

## Use

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | signal at common mode VCM, at most 0.17 V peak differential |
| OUTP, OUTN | out | for a load of up to 2 pF per side and 50 kΩ differential |
| VCM | in | 0.35 V |
| VREFP, VREFN | in | VCM ± 190.5 mV, the integration reference |
| REFLP/N, REFHP/N, REFMP/N | in | VCM ± 116.9, 131.9 and 124.85 mV |
| CLK | in | 16 MHz reference clock |
| RST_N | in | low starts a new tuning |
| MODE | in | 0 for 2.1 MHz, 1 for 760 kHz, static |
| LOCK | out | high once the code is final |
| CODE[4:0] | out | the tuned code, for readback |

RST_N must be held low for at least 10 µs after VDD is valid, and for at least 10 µs at every re-tune. The logic keeps the replica biased while RST_N is low, so the bias and every op-amp have settled before the first measurement. A change of MODE needs a re-tune, because each mode is tuned on its own.

VREFP - VREFN is 381 mV instead of the 400 mV of the first plan. The series resistance that cancels the op-amps' phase lag lowers the filter's cutoff by about 4.7% against the replica, by the same amount at every corner, and the trim absorbs it. The comparator references stay as planned.

## Build and test

The project needs ngspice with d_cosim and Icarus, xschem, Icarus Verilog, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the design flow.

```
make          # netlist the xschem cells and compile the tuning logic
make check    # run the tests, signoff run on signoff/puktune.toml, and print signoff/pending
```

`make tune` runs the whole circuit once at tt and prints its figures. `.ci/run` installs what the build uses and runs `make check`; on an eight-core machine it took about 10 minutes, most of it in `signoff run`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and that list is printed at the end of `make check`.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: opamp, cmp, capbank_c1, capbank_c2, capbank_c3, rstring, rstring_in, tuneswitch, bias |
| `spice/` | the assembly: filter, replica, puktune_core |
| `rtl/` | tune_ctrl and its d_cosim wrapper |
| `benches/` | the tune, stability and startup benches |
| `puktune/` | raw-file reader, measurements and the ngspice runner of the command benches |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the design review table and the log of design failures |
