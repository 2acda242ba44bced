# puktune

puktune is a self-tuning, fully differential fifth-order active-RC Chebyshev low-pass channel filter for the receive path of a wireless microcontroller, on IHP SG13G2 with sg13_lv devices and one supply of 1.08 to 1.32 V. A static 2-bit MODE selects a 2.1 MHz, 760 kHz, 100 kHz or 13 kHz cutoff. After reset, a replica integrator and three comparators measure the RC product of the die, and the tuning logic writes a 5-bit capacitor code into every integrator. The code then holds until the next reset.

```
        S1 S2 S3 (strings)     CODE[4:0] (all banks), LOW and LCODE[4:0] (low-mode sections)
               |                                |
 INP/INN -> [R matrix] -> INT1 -> INT2 -> INT3 -> INT4 -> INT5 -> OUTP/OUTN
               leapfrog feedback between neighbours, terminations on INT1 and INT5

 VREFP/N -> [rstring] -> replica (opamp, capbank_rep) -> VCOMP -> 3 x cmp -> tune_ctrl
                                    REFL, REFH, REFM --------^        (SystemVerilog)
 bias (constant gm) -> six op-amps      CLK 16 MHz, RST_N, MODE[1:0] -> tune_ctrl -> CODE, LOCK
```

## Results

The op-amp is drawn in Magic (`layout/opamp.tcl`), extracted with capacitance, and its extraction stands in all six places: the five integrators and the replica. Every other cell is a transistor-level schematic with estimated wire loads, and the tuning logic acts through d_cosim in the same ngspice run. The figures below are those of `signoff run signoff/puktune.toml` (fixed seeds) in the `.ci/run` of commit e6d08b2 on a clean clone, which gave SIGNOFF PASS for both configurations. Each transistor figure is therefore one of the extracted op-amp in the schematic filter. The datasheet (`doc/datasheet.md`) gives every row with its source, the model's figures and the plots.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Tuned cutoff, 2.1 MHz mode | 1.995 to 2.205 MHz | 2.092 MHz | 2.092 MHz | 2.094 MHz | 2.117 MHz |
| Tuned cutoff, 760 kHz mode | 722 to 798 kHz | 769.2 kHz | 773.0 kHz | 754.9 kHz | 761.9 kHz |
| Tuned cutoff against nominal, 2.1 / 760 kHz mode | | -0.36% / +1.21% | -0.38% / +1.71% | -0.30% / -0.67% | +0.80% / +0.25% |
| Passband ripple, 2.1 MHz mode | at most 1 dB | 0.53 dB | 0.64 dB | 0.59 dB | 0.58 dB |
| Passband ripple, 760 kHz mode | at most 1 dB | 0.52 dB | 0.59 dB | 0.54 dB | 0.56 dB |
| Attenuation at 3 fc, 2.1 MHz mode | at least 50 dB | 63.8 dB | 63.9 dB | 63.7 dB | 63.3 dB |
| Attenuation at 3 fc, 760 kHz mode | at least 50 dB | 63.4 dB | 63.2 dB | 64.1 dB | 63.8 dB |
| Input noise in the passband, 2.1 MHz mode | at most 60 nV/√Hz | 44.2 nV/√Hz | 41.7 nV/√Hz | 45.1 nV/√Hz | 51.6 nV/√Hz |
| Lock, reference cycles | at most 64 | 28 | 31 | 34 | 28 |
| Supply current after lock, 2.1 MHz mode | at most 6 mA at tt | 4.64 mA | | | |
| Differential loop phase margin, worst op-amp | at least 60° | 73.7° | 75.1° | 68.6° | 69.4° |
| CMFB loop phase margin, worst op-amp | at least 45° | 58.7° | 65.3° | 53.3° | 54.3° |
| Start-up settling after the supply ramp | at most 10 µs | 0.75 µs | 0.82 µs | 0.69 µs | 1.63 µs |
| Output common mode against VCM, worst op-amp, row `output_cm` | at most 5 mV | 0.20 mV | 1.09 mV | 0.44 mV | 0.28 mV |
| Comparator threshold shift for VCM ± 20 mV, row `cmp_cm_shift` | at most 1 mV | 0.06 mV | 0.63 mV | 0.06 mV | 0.19 mV |
| Comparator offset, 16 samples, row `cmp_offset` | at most 1 mV σ | 0.50 mV | 0.43 mV | 0.73 mV | |
| Tuned code, 2.1 / 760 kHz mode | | 12 / 12 | 1 / 1 | 29 / 30 | 12 / 13 |
| Model's tuned cutoff, 2.1 MHz mode, row `model_fc_tt` at tt | 1.995 to 2.205 MHz at tt | 2.093 MHz | 2.151 MHz | 2.104 MHz | 2.116 MHz |
| Model against transistors, row `model_fc` | at most 3% | 0.03% | 2.84% | 0.50% | 0.04% |
| Model against transistors on ripple at their code, row `model_ripple` | at most 0.1 dB | 0.036 dB | 0.040 dB | 0.028 dB | 0.038 dB |
| Model against transistors on VCOMP at the final code's strobe, row `model_vcomp` | at most 1 mV | 0.39 mV | 0.14 mV | 0.45 mV | 0.39 mV |

With 16 mismatch samples at tt, the 2.1 MHz mode locked codes 11 and 12, from 2.089 to 2.138 MHz (-0.51% to +1.83%), and the 760 kHz mode codes 12 and 13, from 751.6 to 769.2 kHz (-1.10% to +1.22%). The replica op-amp's offset is 0.392 mV σ over the same samples (row `replica_offset`, at most 0.5 mV). The supply current is specified at tt only. The rows `output_cm`, `cmp_cm_shift`, `cmp_offset`, `replica_offset`, `model_fc_tt`, `model_ripple` and `model_vcomp` are the project's own, beside the specification's. Two goals hold the model at tt: its tuned cutoff within the specification's band, and its fresh parameters within 0.5% of the committed `puktune/parameters_tt.json` on which the logic testbench runs (0.000% in that run).

The tuning logic meets its three rows without corners: its cocotb testbench against the model's replica found no miss in 12 360 checks over the whole R and C range in both modes (`logic_bench`), the reset test in Icarus found no unknown output (`logic_reset`), and the OpenROAD flow at the slow and fast corners with a 5% derate gave no violation, 17.93 ns of setup slack and 0.125 ns of hold slack (`flow_violations`, `flow_setup`, `flow_hold`). The five planted faults are caught.

The model's op-amp is fitted with its second pole and zero in INT2's own bank at the transistors' code, and the model carries the capacitance at each virtual ground, so its ripple lies within 0.04 dB and its cutoff within 0.5% of the transistors' at the same code at every corner. Its tuned cutoff still lies 2.84% from the transistors' at ss_cold: there the transistors keep code 1, whose VCOMP lies 0.04 mV above the REFM comparator's threshold, while the model's lies 0.10 mV below it and the model keeps code 0. On the model over R and C from -15% to +15% (`make sweep` of commit 8f84681), the tuned cutoff stays within +1.82% and -1.32% of nominal in the two modes without offsets, and within 3.22% of it over 49 000 offset draws in each mode.

The drawn op-amp is signed off on its own by `signoff run signoff/opamp.toml`: zero DRC errors on the kit's KLayout deck, an LVS match, a capacitance-only extraction and a loop phase margin of 68.0° to 76.9° at the four corners in INT5's heaviest loop (row `opamp_drawn_dm_pm`), on 38 815 µm².

Outside CI, `make crossings` runs `tune`, `stability`, `startup`, `offset` and `common_mode` once at four crossings (ff at 85 °C and 1.08 V, ss_cold with R and C at -15%, ff_hot with R and C at +15%, tt with R at +10%, where the coarse search reverses), `make swing` drives the tuned filter at tt and ss_cold with the largest input, and `make opgrid` solves the core's operating point over 72 points of process, temperature, supply, R and C in both modes. All three write the record "Crossings and peak swing", which names their commits (0f76d91 for the crossings, d297728 for the swing and the grid). Those runs used the earlier tuning transient, whose clock came through a kit buffer with a 1 ns step limit, on the circuits of this tree. Every row is met at every crossing except the supply current at ff, 85 °C and 1.08 V (6.34 mA), which the specification limits at tt only, and the tuned cutoff lies within -0.83% to +1.53% of nominal there. INT2 swings to at most 390 mV peak differential near the band edge, the output's THD stays below -90 dB, and every operating point of the grid is reached directly or by gmin stepping.

## Use

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | signal at common mode VCM, at most 0.17 V peak differential |
| OUTP, OUTN | out | for a load of up to 2 pF per side and 50 kΩ differential |
| VCM | in | 0.35 V |
| VREFP, VREFN | in | VCM ± 200 mV, the integration reference |
| REFLP/N, REFHP/N, REFMP/N | in | VCM ± 118.1, 133.2 and 126.1 mV |
| CLK | in | 16 MHz reference clock |
| RST_N | in | low starts a new tuning |
| MODE[1:0] | in | 00 for 2.1 MHz, 01 for 760 kHz, 10 for 100 kHz, 11 for 13 kHz, static |
| LOCK | out | high once the code is final |
| CODE[4:0] | out | the tuned code, for readback |

RST_N must be held low for at least 10 µs after VDD is valid, and for at least 10 µs at every re-tune. The logic keeps the replica biased while RST_N is low, so the bias and every op-amp have settled before the first measurement. `tune_ctrl` decodes MODE[1:0] in a latch that is open while RST_N is low, so a change of MODE takes effect at the next reset, which also re-tunes.

| MODE[1:0] | Cutoff | String switch on | Filter capacitance | Replica's second string |
|---|---|---|---|---|
| 00 | 2.1 MHz | S1, R | C | on |
| 01 | 760 kHz | S3, 2.77 R | C | off |
| 10 | 100 kHz | S2, 1.77 R | 12 C | off |
| 11 | 13 kHz | none, 13.67 R | 12 C | off |

In the two low modes LOW switches a capacitor section of 11 times each filter bank's plates beside the bank, on the same code, so C grows twelve times. The replica has no section and its strings stay in the 2.1 MHz state, so the 760 kHz, 100 kHz and 13 kHz modes lock the same code, and the low modes rest on the tracking of the string segments and of the sections' plates with their banks'.

While the replica's input switches are open, two small switches hold their reference side at VCM, so no charge from it enters the integration window and VREFP - VREFN is the planned 400 mV. The replica integrates onto its own copy of the C2 bank with half a unit less fixed capacitance, so the fine search against REFM keeps the code whose capacitance lies nearest the target. REFM, REFL and REFH are placed for that bank, about 2.5 mV above the first plan's.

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
| `make crossings` | `tune`, `stability`, `startup`, `offset` and `common_mode` at four crossings inside the specification's ranges | "Crossings and peak swing" |
| `make swing` | the tuned filter at the largest input, at tt and ss_cold | "Crossings and peak swing" |
| `make opgrid` | the core's operating point over ss and ff, -40 and 85 °C, 1.08 and 1.32 V, and R and C at -15%, 0 and +15%, in both modes | "Crossings and peak swing" |
| `make retune` | transistor re-tunes from LOCK at tt, in the same mode and across a MODE change | the datasheet |
| `make cm_mismatch` | the common-mode deck over 16 mismatch samples at tt | the datasheet |
| `make datasheet` | `tune` at the four corners and every plot of the datasheet | `doc/plots/` |
| `make parameters` | the model bench at tt, whose parameters the logic testbench uses (the model bench prints how far they have moved, and a goal bounds it) | `puktune/parameters_tt.json` |
| `make flow` | the OpenROAD flow of `tune_ctrl` alone | `build/flow` |

`make tune` runs the whole circuit once at tt and prints its figures. `.ci/run` installs what the build uses and runs `make check`, which prints the time of each sign-off. On an eight-core machine, the `.ci/run` of commit fda587d on a clean clone took 1213 s and 7411 s of user time, and `signoff run signoff/puktune.toml` in it took 1104 s and 7263 s of user time (857 s for its 28 rows and 246 s for its four faults). In the same sitting, before the changes of the design failure log's "Sign-off over the time aim", the `.ci/run` of commit 5a43e79 took 2335 s and 12 809 s of user time, and its filter sign-off 2249 s and 12 688 s (1627 s for 25 rows and 621 s for three faults). The filter's sign-off thus takes 49% of the time and 57% of the CPU time, short of the half that was aimed at, and `signoff_time` stands in `signoff/pending`. A later `.ci/run`, of commit e6d08b2 with decks identical to those of fda587d, gave the same table of figures in 1303 s and 8012 s of user time, its filter sign-off 1207 s and 7877 s (62% of the CPU time of 5a43e79), so the CPU time varies by some 8% from run to run. One `tune` run took 150 to 189 s at the four corners and 132 to 150 s for each mismatch sample, while the runs went side by side, against the 1.5 minutes of the plan, so `tune_time` stands open too. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and that list is printed at the end of `make check`.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: opamp, cmp, capbank_c1, capbank_c2, capbank_c3, capsection_c1, capsection_c2, capsection_c3, capbank_rep, rstring, rstring_in, tuneswitch, bias |
| `spice/` | the assembly: filter, replica, puktune_core |
| `rtl/` | tune_ctrl and its d_cosim wrapper |
| `layout/` | the op-amp's Magic script, the EXTBlock step for rppd, the n-well outlines and the finger merge of its extraction |
| `benches/` | the tune, low-mode tune, model, stability, startup, common-mode, offset, op-amp loop, logic, reset and flow benches, and the swing, crossing, headroom, operating-point grid, re-tune and sweep runs |
| `flow/` | the OpenROAD flow configuration and constraints of tune_ctrl on ihp-sg13g2 |
| `puktune/` | the filter and tuning model with its parameters at tt, raw-file reader, measurements, report readers and the ngspice runner |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the log of design failures, and the crossings and peak swing record |
| `tests/` | tests of the model, measurements and readers, with their cases, and the planted faults |

## Follow-on work

The 100 kHz and 13 kHz modes are built and tuned at every corner, and every row of theirs is met but the 13 kHz mode's input noise at ss_hot and ff_hot, which stands in `signoff/pending` after three attempts on the op-amp's input pair (design failure log, "Input noise of the 13 kHz mode"). The next steps are a low-mode input pair of its own, switched to the virtual grounds by LOW, with the op-amp's new layout; the filter op-amps' bias scaled down by LOW, which the low modes' bandwidth allows; and every other leaf cell drawn and extracted.
