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

The op-amp is drawn in Magic (`layout/opamp.tcl`), extracted with capacitance, and its extraction stands in all six places: the five integrators and the replica. Every other cell is a transistor-level schematic with estimated wire loads, and the tuning logic acts through d_cosim in the same ngspice run. The figures below are those of `signoff run signoff/puktune.toml` (fixed seeds) in the `.ci/run` of commit ebf325e on a clean clone, which gave SIGNOFF PASS for the op-amp and SIGNOFF OPEN for the filter, whose one failing row, the 13 kHz mode's input noise, stands in `signoff/pending`. Each transistor figure is therefore one of the extracted op-amp in the schematic filter. The datasheet (`doc/datasheet.md`) gives every row with its source, the model's figures and the plots.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Tuned cutoff, 2.1 MHz mode | 1.995 to 2.205 MHz | 2.096 MHz | 2.097 MHz | 2.096 MHz | 2.121 MHz |
| Tuned cutoff, 760 kHz mode | 722 to 798 kHz | 770.8 kHz | 774.2 kHz | 756.2 kHz | 763.5 kHz |
| Tuned cutoff, 100 kHz mode, row `fc_100k` | 95 to 105 kHz | 101.07 kHz | 101.52 kHz | 99.01 kHz | 99.96 kHz |
| Tuned cutoff, 13 kHz mode, row `fc_13k` | 12.35 to 13.65 kHz | 13.10 kHz | 13.18 kHz | 12.83 kHz | 12.96 kHz |
| Tuned cutoff against nominal, 2.1 MHz / 760 / 100 / 13 kHz mode | | -0.21% / +1.43% / +1.07% / +0.73% | -0.15% / +1.86% / +1.52% / +1.39% | -0.21% / -0.50% / -0.99% / -1.28% | +0.99% / +0.46% / -0.04% / -0.34% |
| Passband ripple, 2.1 MHz mode | at most 1 dB | 0.55 dB | 0.74 dB | 0.55 dB | 0.66 dB |
| Passband ripple, 760 kHz mode | at most 1 dB | 0.62 dB | 0.73 dB | 0.54 dB | 0.69 dB |
| Passband ripple, 100 / 13 kHz mode, rows `ripple_100k`, `ripple_13k` | at most 1 dB | 0.57 / 0.60 dB | 0.58 / 0.59 dB | 0.61 / 0.63 dB | 0.59 / 0.61 dB |
| Attenuation at 3 fc, 2.1 MHz / 760 kHz mode | at least 50 dB | 63.7 / 63.4 dB | 63.8 / 63.3 dB | 63.7 / 64.1 dB | 63.2 / 63.8 dB |
| Attenuation at 3 fc, 100 / 13 kHz mode, rows `atten_100k`, `atten_13k` | at least 50 dB | 63.4 / 63.5 dB | 63.2 / 63.2 dB | 64.2 / 64.4 dB | 63.8 / 64.0 dB |
| Input noise in the passband, 2.1 MHz mode | at most 60 nV/√Hz | 44.3 nV/√Hz | 41.7 nV/√Hz | 45.1 nV/√Hz | 51.6 nV/√Hz |
| Input noise from 1 kHz to cutoff, 100 kHz mode, row `noise_100k` | at most 130 nV/√Hz | 78.4 nV/√Hz | 71.2 nV/√Hz | 83.5 nV/√Hz | 91.5 nV/√Hz |
| Input noise from 1 kHz to cutoff, 13 kHz mode, row `noise_13k` | at most 205 nV/√Hz | 192.9 nV/√Hz | 175.2 nV/√Hz | **206.1 nV/√Hz, open** | **225.9 nV/√Hz, open** |
| Lock, reference cycles | at most 64 | 28 | 31 | 34 | 28 |
| Supply current after lock, 2.1 MHz mode | at most 6 mA at tt | 4.64 mA | | | |
| Supply current after lock, 100 / 13 kHz mode (printed) | | 4.64 / 4.64 mA | 2.80 / 2.80 mA | 6.95 / 6.95 mA | 4.19 / 4.19 mA |
| Differential loop phase margin, worst op-amp, 2.1 MHz and both low modes | at least 60° | 67.1° | 69.3° | 62.5° | 62.2° |
| CMFB loop phase margin, worst op-amp, 2.1 MHz and both low modes, loop broken at the second-stage drains | at least 45° | 57.5° | 64.0° | 51.9° | 52.1° |
| Start-up settling after a 10 µs linear supply ramp, from 90% of VDD to every bias within 1% and output common mode within 5 mV | at most 10 µs | 0.75 µs | 0.81 µs | 0.68 µs | 1.64 µs |
| Output common mode against VCM, worst op-amp, row `output_cm` | at most 5 mV | 0.07 mV | 1.07 mV | 0.25 mV | 0.09 mV |
| Comparator threshold shift for VCM ± 20 mV, row `cmp_cm_shift` | at most 1 mV | 0.06 mV | 0.63 mV | 0.06 mV | 0.19 mV |
| Comparator offset, 16 samples, row `cmp_offset` | at most 1 mV σ | 0.52 mV | 0.44 mV | 0.73 mV | |
| Tuned code, 2.1 MHz / 760 / 100 / 13 kHz mode | | 12 / 12 / 12 / 12 | 1 / 1 / 1 / 1 | 29 / 30 / 30 / 30 | 12 / 13 / 13 / 13 |
| Model's tuned cutoff, 2.1 MHz mode, row `model_fc_tt` at tt | 1.995 to 2.205 MHz at tt | 2.096 MHz | | | |
| Model against transistors, row `model_fc` | at most 3% | 0.01% | 2.82% | 0.48% | 0.07% |
| Model against transistors on ripple at their code, row `model_ripple` | at most 0.1 dB | 0.030 dB | 0.073 dB | 0.034 dB | 0.063 dB |
| Model against transistors on VCOMP at the final code's strobe, row `model_vcomp` | at most 1 mV | 0.32 mV | 0.03 mV | 0.39 mV | 0.31 mV |

With 16 mismatch samples at tt, the 2.1 MHz mode locked codes 11 and 12, from 2.091 to 2.140 MHz (-0.43% to +1.89%), and the 760 kHz mode codes 12 and 13, from 753.2 to 770.6 kHz (-0.89% to +1.39%). The replica op-amp's offset is 0.373 mV σ over the same samples (row `replica_offset`, at most 0.5 mV). The low modes run without mismatch samples, to hold CI's time. The supply current is specified at tt only, and the low modes print theirs: no bias changes with MODE, so every mode draws the same. The rows `fc_100k`, `fc_13k`, `ripple_100k`, `ripple_13k`, `atten_100k`, `atten_13k`, `noise_100k`, `noise_13k`, `output_cm`, `cmp_cm_shift`, `cmp_offset`, `replica_offset`, `model_fc_tt`, `model_ripple` and `model_vcomp` are the project's own, beside the specification's. In both low modes the two tunings of `tune_low` read the same VCOMP at every strobe (0.0000 mV apart at every corner), and they lock the 760 kHz mode's code. Two goals hold the model at tt: its tuned cutoff within the specification's band, and its fresh parameters within 0.5% of the committed `puktune/parameters_tt.json` on which the logic testbench runs (0.000% in that run).

The low-mode sections cost the high modes some margin. Their plates' bottom-plate capacitance on the integrator outputs took INT5's differential margin from 68.6° to 62.5° at ff_hot, and the 2.1 MHz ripple at ss_cold from 0.64 to 0.74 dB, so the stretch row of 0.7 dB is missed there. The 13 kHz mode's input noise misses the project's row at ff_hot and ss_hot after three attempts on the op-amp's input pair, which are in the design failure log.

The tuning logic meets its three rows without corners: its cocotb testbench against the model's replica found no miss in 33 644 checks over the whole R and C range in all four modes, with MODE changes and their re-tunes (`logic_bench`), the reset test in Icarus found no unknown output in 16 searches over the four modes (`logic_reset`), and the OpenROAD flow at the slow and fast corners with a 5% derate gave no violation, 17.95 ns of setup slack and 0.132 ns of hold slack (`flow_violations`, `flow_setup`, `flow_hold`). The five planted faults are caught.

The model carries all four modes, with the strings and sections from their own block runs. Its op-amp is fitted with its second pole and zero in INT2's own bank at the transistors' code, and the model carries the capacitance at each virtual ground, so its ripple lies within 0.08 dB and its cutoff within 0.5% of the transistors' at the same code at every corner. Its tuned cutoff lies 2.82% from the transistors' at ss_cold, where the transistors keep code 1 and the model code 0. On the model over R and C from -15% to +15% (`make sweep` of commit 922647b), the tuned cutoff stays within +2.00% and -1.71% of nominal in the four modes without offsets, and within 3.43% of it over 49 000 offset draws in each mode.

The drawn op-amp is signed off on its own by `signoff run signoff/opamp.toml`: zero DRC errors on the kit's KLayout deck, an LVS match, a capacitance-only extraction and a loop phase margin of 68.0° to 76.9° at the four corners in INT5's heaviest loop (row `opamp_drawn_dm_pm`), on 38 815 µm².

Outside CI, `make crossings` runs `tune`, `tune_low`, `stability`, `startup`, `offset` and `common_mode` once at four crossings (ff at 85 °C and 1.08 V, ss_cold with R and C at -15%, ff_hot with R and C at +15%, tt with R at +10%, where the coarse search reverses), `make swing` drives the tuned filter in every mode at tt, ss_cold and ff_hot with the largest input, and `make opgrid` solves the core's operating point over 72 points of process, temperature, supply, R and C in the two high modes. All three write the record "Crossings and peak swing", which names their commits (922647b for the crossings, b8d1de7 for the swing and d297728 for the grid). Three rows are missed at a crossing: the supply current at ff, 85 °C and 1.08 V (6.34 mA), which the specification limits at tt only; the 13 kHz noise with R and C at +15% at ff_hot (221 nV/√Hz, the open row); and INT5's differential margin with slow devices at -40 °C and R and C at -15% (57.5° in the 100 kHz mode and 58.5° in the 2.1 MHz mode, 65.7° before the sections), which stands in `signoff/pending` as `int5_margin_crossing`. `make swing` drives three tones in each mode, 0.1 and 0.5 of the nominal cutoff (210 kHz and 1.05 MHz in the 2.1 MHz mode) and INT2's peak near the band edge. INT2 swings to at most 396 mV peak differential, and at those tones the output's THD stays below -82 dB in every mode, with the off string switches' leakage in the 13 kHz mode at ff_hot. Tones between 210 kHz and 1.05 MHz in the 2.1 MHz mode, which `make swing` does not drive, distort more, above -82 dB at ff_hot.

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

RST_N must be held low for at least 10 µs after VDD is valid, and for at least 10 µs at every re-tune. The start-up figures of the results table are those of a 10 µs linear supply ramp, and a faster ramp settles later after VDD is valid. The logic keeps the replica biased while RST_N is low, so the bias and every op-amp have settled before the first measurement. `tune_ctrl` decodes MODE[1:0] in a latch that is open while RST_N is low, so a change of MODE takes effect at the next reset, which also re-tunes.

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
| `make sweep` | the model's tuning in every mode over a 31 by 31 grid of R and C and over 1000 offset draws at 49 points of it | the datasheet |
| `make crossings` | `tune`, `tune_low`, `stability`, `startup`, `offset` and `common_mode` at four crossings inside the specification's ranges | "Crossings and peak swing" |
| `make swing` | the tuned filter at the largest input in every mode, at tt, ss_cold and ff_hot | "Crossings and peak swing" |
| `make opgrid` | the core's operating point over ss and ff, -40 and 85 °C, 1.08 and 1.32 V, and R and C at -15%, 0 and +15%, in the two high modes | "Crossings and peak swing" |
| `make retune` | transistor re-tunes from LOCK at tt, in the same mode and across MODE changes to the 760 kHz and 13 kHz modes | the datasheet |
| `make cm_mismatch` | the common-mode deck over 16 mismatch samples at tt | the datasheet |
| `make datasheet` | `tune` and `tune_low` at the four corners and every plot of the datasheet | `doc/plots/` |
| `make parameters` | the model bench at tt, whose parameters the logic testbench uses (the model bench prints how far they have moved, and a goal bounds it) | `puktune/parameters_tt.json` |
| `make flow` | the OpenROAD flow of `tune_ctrl` alone | `build/flow` |

`make tune` runs the whole circuit once at tt and prints its figures. `.ci/run` installs what the build uses and runs `make check`, which prints the time of each sign-off. On an eight-core machine, the `.ci/run` of commit ebf325e on a clean clone took 2363 s, over the aim of 30 minutes, and its filter sign-off 2277 s and 12 855 s of user time (1375 s for its 36 rows and about 900 s for its five faults). The low modes added `tune_low` and two modes of `stability`, which the Miller-capacitor fault runs again at every corner, and `stability` ran its three modes one after another for about 600 s a corner, the last run of the faults. Since then `stability` runs its three modes and `tune_low` its two side by side, with the same decks and figures. In the `.ci/run` of commit 3d5604b, the logic testbench, whose four modes triple its checks, ran past its 5-minute limit beside those runs, so that run ended in SIGNOFF ERROR and was stopped; the limit is 15 minutes since commit bb14766, whose `.ci/run` on a clean clone took 2259 s, and its filter sign-off 2152 s and 15 952 s of user time. Before the low modes, the `.ci/run` of commit fda587d took 1213 s and its filter sign-off 1104 s and 7263 s of user time, and that of commit 5a43e79, before the changes of the design failure log's "Sign-off over the time aim", 2249 s and 12 688 s, so `signoff_time` stands in `signoff/pending`. One `tune` run took 185 to 235 s at the four corners and each mismatch sample 165 to 203 s while the runs went side by side, against the 1.5 minutes of the plan, so `tune_time` stands open too. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and that list is printed at the end of `make check`.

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
