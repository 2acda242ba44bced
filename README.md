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

The op-amp is drawn in Magic (`layout/opamp.tcl`), extracted with capacitance, and its extraction stands in all six places: the five integrators and the replica. Every other cell is a transistor-level schematic, and the tuning logic acts through d_cosim in the same ngspice run. The figures below are those of `signoff run signoff/puktune.toml` (fixed seeds) in the `.ci/run` of commit 6251189 on a clean clone, so each transistor figure is one of the extracted op-amp in the schematic filter. The datasheet (`doc/datasheet.md`) gives every row with its source, the model's figures and the plots.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Tuned cutoff, 2.1 MHz mode | 1.995 to 2.205 MHz | 2.137 MHz | 2.090 MHz | 2.160 MHz | 2.115 MHz |
| Tuned cutoff, 760 kHz mode | 722 to 798 kHz | 771.2 kHz | 775.0 kHz | 794.3 kHz | 764.0 kHz |
| Passband ripple, 2.1 MHz mode | at most 1 dB | 0.53 dB | 0.64 dB | 0.59 dB | 0.58 dB |
| Passband ripple, 760 kHz mode | at most 1 dB | 0.52 dB | 0.59 dB | 0.54 dB | 0.56 dB |
| Attenuation at 3 fc, 2.1 MHz mode | at least 50 dB | 62.9 dB | 63.9 dB | 62.3 dB | 63.3 dB |
| Attenuation at 3 fc, 760 kHz mode | at least 50 dB | 63.2 dB | 63.1 dB | 61.8 dB | 63.7 dB |
| Input noise in the passband, 2.1 MHz mode | at most 60 nV/√Hz | 43.4 nV/√Hz | 41.7 nV/√Hz | 43.9 nV/√Hz | 51.6 nV/√Hz |
| Lock, reference cycles | at most 64 | 28 | 31 | 34 | 28 |
| Supply current after lock, 2.1 MHz mode | at most 6 mA at tt | 4.61 mA | | | |
| Differential loop phase margin, worst op-amp | at least 60° | 73.9° | 75.9° | 68.7° | 69.8° |
| CMFB loop phase margin, worst op-amp | at least 45° | 58.0° | 65.8° | 52.4° | 54.8° |
| Start-up settling after the supply ramp | at most 10 µs | 0.76 µs | 0.82 µs | 0.69 µs | 0.74 µs |
| Tuned code, 2.1 / 760 kHz mode | | 10 / 11 | 0 / 0 | 26 / 26 | 11 / 12 |
| Model's tuned cutoff, 2.1 MHz mode | | 2.126 MHz | 2.073 MHz | 2.162 MHz | 2.101 MHz |
| Model against transistors, row `model_fc` | at most 3% | 0.51% | 0.79% | 0.09% | 0.66% |

With 16 mismatch samples at tt, the 2.1 MHz mode locked codes 10 and 11, from 2.087 to 2.137 MHz, and the 760 kHz mode code 11, from 769.96 to 771.43 kHz. The comparator's offset is 0.545 mV σ (row `cmp_offset`, at most 1 mV) and the replica op-amp's 0.342 mV σ (row `replica_offset`, at most 0.5 mV). The same 16 seeds gave 0.462 mV σ before the extraction was written in one order, which drew the devices' mismatch in another order; the margin is not wide. The supply current is specified at tt only.

The tuning logic meets its three rows without corners: its cocotb testbench against the model's replica found no miss in 12 360 checks over the whole R and C range in both modes (`logic_bench`), the reset test in Icarus found no unknown output (`logic_reset`), and the OpenROAD flow at the slow and fast corners with a 5% derate gave no violation, 17.93 ns of setup slack and 0.125 ns of hold slack (`flow_violations`, `flow_setup`, `flow_hold`). The four planted faults are caught.

At ff_hot the 760 kHz mode lands 0.5% inside its upper limit. The model bench traced it: in HOLD the replica's outputs sit 15 mV below VCM there, and the comparators' thresholds move by 6 to 7 mV with it, so the 2.1 MHz mode locks one code lower and the 760 kHz mode two. On the model over R and C from -15% to +15% (`make sweep`), the tuned cutoff stays within 2.3% of nominal without offsets and within 3% with 49 000 offset draws.

The drawn op-amp is signed off on its own by `signoff run signoff/opamp.toml`: zero DRC errors on the kit's KLayout deck, an LVS match, a capacitance-only extraction and a loop phase margin of 68.1° to 76.8° at the four corners in INT5's heaviest loop (row `opamp_drawn_dm_pm`), on 38576 µm².

Outside CI, `make crossings` runs `tune`, `stability`, `startup` and `offset` once at four crossings (ff at 85 °C and 1.08 V, ss_cold with R and C at -15%, ff_hot with R and C at +15%, tt with R at +7.5%), and `make swing` drives the tuned filter at tt and ss_cold with the largest input. Both write the document "Crossings and peak swing", which names their commit. Every row is met at every crossing except the supply current at ff, 85 °C and 1.08 V, 6.33 mA, which the specification limits at tt only. INT2 swings to at most 390 mV peak differential near the band edge, and the output's THD stays below -89 dB.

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

VREFP - VREFN is 381 mV instead of the 400 mV of the first plan. While the replica's input switches are open, their reference side charges to VREFP or VREFN, and that charge (about 100 fC at tt) reaches the capacitors as the switches close. It adds about 2.6 ns to the 62.5 ns window, which would tune the filter 4.7% low, and the trim absorbs it. The comparator references stay as planned.

## Build and test

The project needs ngspice with d_cosim and Icarus, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt` (cocotb for the logic testbench, SciPy for the model), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the design flow.

```
make          # netlist the xschem cells, draw and extract the op-amp, and compile the tuning logic
make check    # run the tests, signoff run on the drawn op-amp and on the filter, and print signoff/pending
```

These targets run outside CI and record their results:

| Target | What it runs | Recorded in |
|---|---|---|
| `make sweep` | the model's tuning over a 31 by 31 grid of R and C and over 1000 offset draws at 49 points of it | the datasheet |
| `make crossings` | `tune`, `stability`, `startup` and `offset` at four crossings inside the specification's ranges | "Crossings and peak swing" |
| `make swing` | the tuned filter at the largest input, at tt and ss_cold | "Crossings and peak swing" |
| `make retune` | a transistor re-tune from LOCK at tt | the datasheet |
| `make datasheet` | `tune` at the four corners and every plot of the datasheet | `doc/plots/` |
| `make parameters` | the model bench at tt, whose parameters the logic testbench uses | `puktune/parameters_tt.json` |
| `make flow` | the OpenROAD flow of `tune_ctrl` alone | `build/flow` |

`make tune` runs the whole circuit once at tt and prints its figures. `.ci/run` installs what the build uses and runs `make check`; on an eight-core machine it took 941 s on a clean clone of commit 6251189, 916 s of it in `make check`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and that list is printed at the end of `make check`.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: opamp, cmp, capbank_c1, capbank_c2, capbank_c3, rstring, rstring_in, tuneswitch, bias |
| `spice/` | the assembly: filter, replica, puktune_core |
| `rtl/` | tune_ctrl and its d_cosim wrapper |
| `layout/` | the op-amp's Magic script, the EXTBlock step for rppd and the finger merge of its extraction |
| `benches/` | the tune, model, stability, startup, offset, op-amp loop, logic, reset and flow benches, and the swing, crossing, re-tune and sweep runs |
| `flow/` | the OpenROAD flow configuration and constraints of tune_ctrl on ihp-sg13g2 |
| `puktune/` | the filter and tuning model with its parameters at tt, raw-file reader, measurements, report readers and the ngspice runner |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the log of design failures, and the crossings and peak swing record |
| `tests/` | tests of the model, measurements and readers, with their cases, and the planted faults |

## Follow-on work

The 100 kHz and 13 kHz modes of the specification are follow-on work and are not built.
