# puktune datasheet

puktune is a fifth-order 0.5 dB Chebyshev low-pass channel filter for the receive path of a wireless microcontroller, on IHP SG13G2 with sg13_lv devices and one supply of 1.08 to 1.32 V. It is a fully differential active-RC leapfrog ladder of five integrators with a 2.1 MHz, 760 kHz, 100 kHz and 13 kHz cutoff, selected by the static MODE[1:0] pins. After reset, a replica integrator and three comparators measure the RC product of the die, and a small state machine writes one 5-bit capacitor code into every integrator. The cutoff then lands within 5% of nominal with R and C each off by up to 15%.

```
        S1 S2 S3 (strings)     CODE[4:0] (all banks), LOW and LCODE[4:0] (low-mode sections)
               |                                |
 INP/INN -> [R matrix] -> INT1 -> INT2 -> INT3 -> INT4 -> INT5 -> OUTP/OUTN
               leapfrog feedback between neighbours, terminations on INT1 and INT5

 VREFP/N -> [rstring] -> replica (opamp, capbank_rep) -> VCOMP -> 3 x cmp -> tune_ctrl
                                    REFL, REFH, REFM --------^        (SystemVerilog)
 bias (constant gm) -> six op-amps      CLK 16 MHz, RST_N, MODE[1:0] -> tune_ctrl -> CODE, LOCK
```

Each resistor is a string of four rppd segments of one width, Ra, Rb1, Rb2 and Rc (R, 0.766 R, 1.003 R and 10.90 R, with R = 10 kΩ), and three nMOS switches S1, S2 and S3 from the taps after Ra, Rb1 and Rb2 to the virtual-ground end. One switch is on in each mode but the 13 kHz mode, so the string is R, 1.766 R, 2.769 R or 13.67 R. Each capacitor is a MIM bank of a fixed 0.718 C and five binary units of 0.0213 C, with a series resistance that gives every unit the time constant 1/(2π × 100 MHz) and cancels the op-amps' phase lag. Beside every filter bank a low-mode section holds 11 copies of the bank's plates, switched in by LOW on the same code, so C is 12 times larger in the 100 kHz and 13 kHz modes. The replica integrates onto a bank of its own, the filter's C2 bank with half a unit less fixed capacitance, so that the search rounds to the nearest code. The op-amp is a two-stage Miller amplifier with a PMOS input pair, continuous-time CMFB and a slow loop that trims the CMFB reference so that every output sits at VCM, drawn in Magic and extracted. The comparators are StrongARM latches with a static preamplifier of two PMOS input pairs, whose tail current tracks the pairs' own source-gate voltage so that every input device keeps its headroom at every corner.

## Pins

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

## Operation

### Reset

RST_N must be held low for at least 10 µs after VDD is valid and at every re-tune. While RST_N is low the logic holds the replica in its reset phase with its bias on, so every op-amp and the bias have settled before the first measurement. `startup` shows every op-amp and its CMFB settled within 1.63 µs of the supply ramp at every corner, the longest at ss_hot, where the slow common-mode trim loop settles last.

### Tuning

After RST_N rises, the logic waits 16 reference cycles and then measures. One measurement takes three cycles. In RESET the replica op-amp is in unity gain and the capacitors store its offset. In INTEGRATE the reference VREFP - VREFN drives the replica's 10 kΩ strings for exactly one clock period. While the input switches are open, two small switches hold their reference side at VCM, so no charge from it enters the window. In HOLD the comparators are strobed at the falling clock edge. At the target RC the replica's output VCOMP is about 250 mV.

The search starts at code 12. The coarse phase steps the two upper bits up while VCOMP is above REFH and down while it is below REFL, and stops inside the window or at either end of the range. A reversal is settled by one measurement at the lowest code of the upper coarse value against REFM. The fine phase is a 3-bit binary search against REFM (252.2 mV), which keeps the largest code whose VCOMP is above REFM. Because the replica's bank lies half a unit below the filter's, the search rounds to the nearest code instead of truncating. LOCK rises with the final code after 28 to 37 cycles, and the replica's bias is then switched off. The code holds until the next reset.

![Tuning at tt](plots/tuning.png)

*Tuning transient at tt in the 2.1 MHz mode: VCOMP at each measurement against the three references, the latched decisions and CODE, against reference cycles from the release of RST_N. Generated by `doc/plots/tuning.py` from the `tune` run at tt of the `.ci/run` of commit e6d08b2; schematic cells with the extracted op-amp.*

### MODE

`tune_ctrl` decodes MODE[1:0] in a latch that is open while RST_N is low and holds while it is high, so the string switches, LOW and the gated code LCODE change only in reset, and a change of MODE takes effect at the next reset, which re-tunes.

| MODE[1:0] | Cutoff | S1 S2 S3 | LOW | String | Filter capacitance | Replica's second string |
|---|---|---|---|---|---|---|
| 00 | 2.1 MHz | 1 0 0 | 0 | R | C | on |
| 01 | 760 kHz | 0 0 1 | 0 | 2.769 R | C | off |
| 10 | 100 kHz | 0 1 0 | 1 | 1.766 R | 12 C | off |
| 11 | 13 kHz | 0 0 0 | 1 | 13.67 R | 12 C | off |

The replica has no section, and its strings stay in the 2.1 MHz state in every mode. Its second string follows S1, so the 760 kHz, 100 kHz and 13 kHz modes see the same replica and lock the same code, and no bias changes with MODE. RETUNE_TEXT

The low modes therefore rest on ratio tracking. The string segments are rppd of one width, and each section's plates are the bank's own plates eleven times over, so the 12 to 1 capacitor ratio holds at every corner. The strings of 1.766 R and 13.67 R lie 0.9% and 1.5% above the plan's 1.75 R and 13.46 R, because the low modes lack the op-amps' phase lag that lowers the high modes' cutoffs against the replica (design failure log, "Low modes tuned high"). The sections have no series resistor of their own: their switches' resistance gives about 0.03° of lead at 100 kHz against the op-amps' 0.05° of lag.

## Performance

Every row of the specification at every corner of its own, from `signoff run signoff/puktune.toml` in the `.ci/run` of commit e6d08b2 on a clean clone, which gave SIGNOFF PASS. The transistor rows are simulated with the drawn op-amp's extraction in all six places and every other cell as a schematic with estimated wire loads (signoff reads such runs as "on the schematic"). The model row compares the model with a transistor tuning, the logic rows run the RTL, and the flow rows the routed layout of `tune_ctrl`. The corners are tt (1.2 V, 27 °C, typical R and C), ss_cold (1.08 V, -40 °C, R and C +15%), ff_hot (1.32 V, 85 °C, R and C -15%) and ss_hot (1.08 V, 85 °C, R +15%, C -15%).

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Source |
|---|---|---|---|---|---|---|
| Tuned cutoff, 2.1 MHz mode | 1.995 to 2.205 MHz | 2.092 MHz | 2.092 MHz | 2.094 MHz | 2.117 MHz | transistors |
| Tuned cutoff, 760 kHz mode | 722 to 798 kHz | 769.2 kHz | 773.0 kHz | 754.9 kHz | 761.9 kHz | transistors |
| Tuned cutoff against nominal, 2.1 / 760 kHz mode | | -0.36% / +1.21% | -0.38% / +1.71% | -0.30% / -0.67% | +0.80% / +0.25% | transistors |
| Tuned code, 2.1 / 760 kHz mode | | 12 / 12 | 1 / 1 | 29 / 30 | 12 / 13 | transistors |
| Passband ripple after tuning, 2.1 MHz mode | at most 1 dB | 0.53 dB | 0.64 dB | 0.59 dB | 0.58 dB | transistors |
| Passband ripple after tuning, 760 kHz mode | at most 1 dB | 0.52 dB | 0.59 dB | 0.54 dB | 0.56 dB | transistors |
| Attenuation at 3 fc, 2.1 MHz mode | at least 50 dB | 63.8 dB | 63.9 dB | 63.7 dB | 63.3 dB | transistors |
| Attenuation at 3 fc, 760 kHz mode | at least 50 dB | 63.4 dB | 63.2 dB | 64.1 dB | 63.8 dB | transistors |
| Input noise averaged over the passband, 2.1 MHz mode | at most 60 nV/√Hz | 44.2 nV/√Hz | 41.7 nV/√Hz | 45.1 nV/√Hz | 51.6 nV/√Hz | transistors, extracted op-amp |
| Lock | at most 64 cycles | 28 | 31 | 34 | 28 | transistors |
| Supply current after lock, 2.1 MHz mode | at most 6 mA at tt | 4.64 mA | | | | transistors |
| Model against transistors on tuned cutoff, 2.1 MHz mode | at most 3% | 0.03% | 2.84% | 0.50% | 0.04% | model and transistors |
| Differential loop phase margin, worst op-amp at codes 0 and 31 | at least 60° | 73.7° | 75.1° | 68.6° | 69.4° | transistors |
| CMFB loop phase margin, worst op-amp at codes 0 and 31 | at least 45° | 58.7° | 65.3° | 53.3° | 54.3° | transistors |
| Start-up settling after the supply ramp | at most 10 µs | 0.75 µs | 0.82 µs | 0.69 µs | 1.63 µs | transistors |
| Tuned cutoff within 3%, 2.1 MHz mode (stretch) | 2.037 to 2.163 MHz | 2.092 MHz | 2.092 MHz | 2.094 MHz | 2.117 MHz | transistors |
| Ripple at most 0.7 dB, 2.1 MHz mode (stretch) | at most 0.7 dB | 0.53 dB | 0.64 dB | 0.59 dB | 0.58 dB | transistors |

The mismatch rows run 16 fixed-seed samples at tt. The 2.1 MHz mode locked codes 11 and 12, from 2.089 to 2.138 MHz (-0.51% to +1.83%), and the 760 kHz mode codes 12 and 13, from 751.6 to 769.2 kHz (-1.10% to +1.22%), within the limits above. The logic and flow rows have no corner of their own.

The project holds the circuit to four rows of its own beside the specification's, from the same run. They guard the tracking of the replica and the comparators on which the tuned cutoff rests. Three more rows of its own hold the model to the transistors (`model_ripple`, `model_vcomp` and `model_fc_tt`, in "Model and cutoff error").

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Source |
|---|---|---|---|---|---|---|
| Output common mode of every op-amp against VCM, integrators at codes 0 and 31 and the replica in HOLD (`output_cm`) | at most 5 mV | 0.20 mV | 1.09 mV | 0.44 mV | 0.28 mV | transistors |
| Comparator threshold shift for a signal common mode of VCM ± 20 mV, worst comparator (`cmp_cm_shift`) | at most 1 mV | 0.06 mV | 0.63 mV | 0.06 mV | 0.19 mV | transistors |
| Comparator offset at REFM, signal pair at the replica's HOLD common mode, 16 samples (`cmp_offset`) | at most 1 mV σ | 0.50 mV | 0.43 mV | 0.73 mV | | transistors |
| Replica op-amp offset in unity gain at the end of RESET, 16 samples (`replica_offset`) | at most 0.5 mV σ | 0.39 mV | | | | transistors |

The comparator's offset is measured at tt, ss_cold and ff_hot, because its preamplifier's gain is least at ff_hot and its input pairs' headroom least at ss_cold. The row `output_cm` runs without mismatch. `make cm_mismatch` of commit 8f84681 ran the same deck over 16 fixed-seed mismatch samples at tt, and every op-amp's output common mode stayed within 4.77 mV of VCM (INT1 at code 0, sample 12). Over the 16 samples the worst op-amp of each sample lay 2.48 to 4.77 mV from VCM, and the σ of each op-amp's distance from VCM was 0.71 to 1.29 mV, so a larger population will put a few op-amps more than 5 mV from VCM. Without mismatch the same deck gives at most 0.20 mV at tt, so the spread is mismatch of the op-amps and their common-mode trim loop, which the row does not judge.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Self-checking logic testbench, failed checks | 0 | 0 | RTL in Icarus, with the model's replica |
| Reset test, unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Routing and DRC violations after the OpenROAD flow | 0 | 0 | routed layout |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 17.93 ns | routed layout |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.125 ns | routed layout |

![Magnitude response](plots/response.png)

*Magnitude response of both modes at the four corners, with the tuned code held, from 1 kHz to 100 MHz. Generated by `doc/plots/response.py` from the `tune` runs of the `.ci/run` of commit e6d08b2; schematic cells with the extracted op-amp.*

![Input noise](plots/noise.png)

*Input-referred noise density of the 2.1 MHz mode at the four corners. The limit applies to the average over the passband. Generated by `doc/plots/noise.py` from the `tune` runs of the `.ci/run` of commit e6d08b2; schematic cells with the extracted op-amp.*

The peak swing of every integrator at the largest input, and every row at four crossings inside the specification's ranges, are in the record "Crossings and peak swing". In `make swing` of commit d297728 at tt and ss_cold, INT2 reaches at most 390 mV peak differential near the band edge, and THD stays below -90 dB. Every operating point of `make opgrid` over ss and ff, -40 and 85 °C, 1.08 and 1.32 V, and R and C at -15%, 0 and +15%, in both modes, is reached directly or by gmin stepping.

## Model and cutoff error

`puktune/model.py` holds the leapfrog prototype from `scipy.signal`, each integrator with its bank's capacitance and series resistance at the code, the capacitance at its virtual ground, and the op-amp's open-loop gain A0 (1 + s/ωz) / ((1 + s A0/ωt)(1 + s/ωp2)), and the replica over one measurement. The replica model carries its second string, the same op-amp, the 1.58 gain on the op-amp's offset, the charge that the input switch brings into the window and the comparators' thresholds, and runs the same search as `tune_ctrl`. Its noise model carries every resistor's thermal noise and each op-amp's input noise to the output.

The `model` bench tunes the 2.1 MHz mode on the transistors first. It then takes every parameter from block simulations at the corner: the op-amp's response is measured in INT2's own bank at the transistors' code, with the strings as load, and its DC gain, gain-bandwidth, second pole and zero are fitted from 1 kHz to 20 MHz (the fit fails where it misses a point by more than 1%). The bench compares the model with the transistors on the tuned cutoff, on the ripple and cutoff at the transistors' code, and on VCOMP at the strobe of the transistors' final code in the tuning transient. The figures below are those of the same `.ci/run` of commit e6d08b2, with the extracted op-amp and every other cell as a schematic in the block runs.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Op-amp DC gain, gain-bandwidth, second pole and zero in INT2's bank | 49.8 dB, 111.2, 33.0, 53.7 MHz | 50.5 dB, 80.1, 26.8, 39.0 MHz | 48.3 dB, 150.6, 39.7, 81.4 MHz | 48.5 dB, 103.4, 33.8, 59.7 MHz |
| Capacitance at each virtual ground | 2.05 pF | 1.84 pF | 2.36 pF | 1.94 pF |
| Charge of the input switches in the window | -0.4 fC | 2.0 fC | -39.9 fC | 2.9 fC |
| Replica output common mode in HOLD | 350.0 mV | 350.6 mV | 349.9 mV | 350.0 mV |
| REFM comparator threshold against REFM, at that common mode | +0.09 mV | +0.22 mV | +0.03 mV | +0.16 mV |
| Replica VCOMP at code 16, transistors / model | 233.76 / 233.35 mV | 177.90 / 177.74 mV | 318.84 / 318.04 mV | 235.59 / 235.14 mV |
| VCOMP at the final code's strobe, transistors / model (row `model_vcomp`, at most 1 mV) | 253.71 / 253.32 mV | 252.46 / 252.32 mV | 253.73 / 253.28 mV | 255.59 / 255.19 mV |
| Passband ripple at the transistors' code, transistors / model (row `model_ripple`, at most 0.1 dB apart) | 0.534 / 0.570 dB | 0.638 / 0.616 dB | 0.590 / 0.617 dB | 0.582 / 0.544 dB |
| Cutoff at the transistors' code, model against transistors | +0.03% | +0.07% | +0.50% | -0.04% |
| Tuned code, model / transistors, 2.1 MHz mode | 12 / 12 | 0 / 1 | 29 / 29 | 12 / 12 |
| Tuned cutoff, model, 2.1 MHz mode | 2.093 MHz | 2.151 MHz | 2.104 MHz | 2.116 MHz |
| Tuned cutoff, transistors, 2.1 MHz mode | 2.092 MHz | 2.092 MHz | 2.094 MHz | 2.117 MHz |
| Model against transistors (row `model_fc`, at most 3%) | +0.03% | +2.84% | +0.50% | -0.04% |
| Tuned code and cutoff, model, 760 kHz mode (not judged) | 12, 766.0 kHz | 1, 769.4 kHz | 30, 752.1 kHz | 13, 758.1 kHz |
| Input noise, model, 2.1 MHz mode (not judged) | 43.5 nV/√Hz | 40.1 nV/√Hz | 44.1 nV/√Hz | 50.9 nV/√Hz |

With its second pole, zero and virtual-ground capacitance, the model's ripple lies within 0.04 dB of the transistors' and its cutoff within 0.5% at the same code at every corner. The single-pole op-amp of the earlier model, measured into a fixed 9.87 pF, gave 0.69 to 0.77 dB of ripple against the transistors' 0.53 to 0.64 dB. The model's 760 kHz and noise figures are printed for comparison and are not judged. The model bench's own transistor tuning gave the same codes and cutoffs as `tune`. At tt the fresh parameters lie within 0.001% of the committed `puktune/parameters_tt.json` on which the logic testbench runs (goal `spec.parameters_drift`, at most 0.5%), and the model's tuned cutoff there is 2.093 MHz (row and goal `model_fc_tt`, 1.995 to 2.205 MHz).

At ss_cold the model keeps code 0 and the transistors code 1. At code 1 the transistors' VCOMP lies 0.04 mV above the REFM comparator's threshold (252.42 mV, REFM with its 0.22 mV offset) and the model's 0.10 mV below it, so a VCOMP error of 0.14 mV moves the code by one step and the row `model_fc` reads 2.84% there, within its 3% but with its margin resting on a tenth of a millivolt.

Two block figures set the tracking of the replica. While its input switches are open, two small switches hold their reference side at VCM, so the charge that enters the window is within 3 fC of zero at tt, ss_cold and ss_hot. The -40 fC at ff_hot is no charge: the reference string, with 190 mV across it, passes a current as if it were 8630 Ω against the 8495 Ω that the bench measures with 10 mV across, and the model bench counts the difference as a window charge (design failure log, "Window charge that did not track"). In HOLD the replica's outputs sit within 0.6 mV of VCM at every corner, held by the op-amp's common-mode trim loop, and the comparators' thresholds move by at most 0.22 mV with them.

`make sweep` runs the model's tuning at tt parameters over a 31 by 31 grid of R and C from -15% to +15% in every mode, and over 1000 fixed-seed draws of the three comparators' offsets and the replica op-amp's offset at each of 49 points of that grid, with the σ that the sweep's own run of the `offset` bench measured over 16 samples (0.522 mV and 0.373 mV).

| Figure, `make sweep` of commit 922647b | 2.1 MHz mode | 760 kHz mode | 100 kHz mode | 13 kHz mode |
|---|---|---|---|---|
| Worst tuned error over the 31 by 31 grid, no offsets | +2.00% | +1.33% | +1.51% | -1.71% |
| Mean and σ of the tuned error over the grid, no offsets | +0.48% and 0.64% | -0.13% and 0.64% | -0.06% and 0.66% | -0.56% and 0.66% |
| Grid points within 3% and within 5% | 100% and 100% | 100% and 100% | 100% and 100% | 100% and 100% |
| Most cycles to LOCK | 37 | 37 | 37 | 37 |
| 3σ of the shift that the offsets cause, 49 000 draws | 2.31% | 2.14% | 2.14% | 2.12% |
| Worst error of all draws | +3.43% | -1.91% | +2.13% | -2.41% |
| Draws within 3% and within 5% | 99.994% and 100% | 100% and 100% | 100% and 100% | 100% and 100% |

The low modes lock the 760 kHz mode's code at every grid point, so their errors differ from it only by the strings' and sections' ratios and by the op-amps' lag, which the low modes lack. The sweep's tree held the crossing record that `make crossings` had just regenerated, so its commit reads 922647b-dirty.

![Model error over R and C](plots/model_error.png)

*Tuned cutoff against nominal over the R and C grid in every mode, on the model with the block figures at tt and no offsets. Generated by `doc/plots/model_error.py` from `make sweep` of commit 922647b.*

The comparators' offset is not trimmed, and it is part of the cutoff error. The plan's budget and the model compare as follows.

| Source | 2.1 MHz, plan / model | 760 kHz, plan / model | 100 kHz, plan / model | 13 kHz, plan / model |
|---|---|---|---|---|
| Code quantization and search, over the whole R and C range | ±1.44% / +2.00% worst | ±1.44% / +1.33% worst | ±1.5% / +1.51% worst | ±1.5% / -1.71% worst |
| Replica against filter, window, mode switch, string and plate ratios | ±1.1% / included above | ±1.7% / included above | ±0.8% / included above | ±0.8% / included above |
| Offsets of the comparators and the replica op-amp, 3σ | ±1.4% / ±2.31% | ±1.4% / ±2.14% | ±2.2% / ±2.14% | ±1.5% / ±2.12% |
| Total against the limit of ±5% | ±3.9% / +3.43% worst of all draws | ±4.6% / -1.91% worst of all draws | ±4.1% / +2.13% worst of all draws | ±3.4% / -2.41% worst of all draws |

With 16 mismatch samples at tt on the transistors, the 2.1 MHz mode locked codes 11 and 12 and spans 2.089 to 2.137 MHz (-0.51% to +1.78%), and the 760 kHz mode locked codes 12 and 13 and spans 751.7 to 769.2 kHz (-1.10% to +1.22%). That spread sits inside the model's offset shift. The model's 3σ is larger than the plan's 1.4% because one code step is about 2% of the cutoff near code 12, and a draw that moves the code moves the cutoff by a whole step.

## Changes from the 3 V source design

The source design, "Design of a CMOS Multi-Mode Baseband Filter with New Automatic Tuning" (section III), ran from 3 V in 0.35 µm CMOS. At 1.2 V on sg13_lv devices three things changed.

- Integrator swing. The op-amps' inputs and outputs sit at VCM = 0.35 V, set by the NMOS switches, which must stay well on at 1.08 V and -40 °C. A per-side swing of 0.2 V is required at ss_cold. INT2 peaks at 2.3 times the input near the band edge, and the nodes are not scaled down, because scaling raised the input noise above 60 nV/√Hz. The largest input is therefore 0.17 V peak differential.
- Reference window. VCOMP must stay within the same swing, so the replica integrates 400 mV for one 62.5 ns period to about 250 mV, and the window REFL to REFH spans 236.2 to 266.4 mV. The window is narrower than one coarse step, and the reversal check settles the searches that fall between two coarse values. The comparators carry their own preamplifier, because a millivolt of offset is 0.4% of the cutoff.
- Op-amp headroom. A PMOS input pair at 0.35 V, NMOS common-source second stages and a CMFB on the first-stage loads fit within 1.08 V. A transmission gate at mid-supply measured 7.4 kΩ at ss_cold, so every switch that carries signal current is an NMOS at VCM driven to VDD.

## Tuning logic

`tune_ctrl` is synthesisable SystemVerilog. It runs in the transistor benches through ngspice's d_cosim on Icarus, and on its own in three checks. The figures below are those of the same `.ci/run` of commit e6d08b2. The model parameters on which the logic testbench runs, `puktune/parameters_tt.json`, were written by `make parameters` of commit 8f84681, and the model bench of that `.ci/run` found its fresh parameters at tt within 0.001% of them.

| Check | What it runs | Result |
|---|---|---|
| Logic testbench (`logic_bench`, cocotb on Icarus) | the model's replica at tt parameters gives the decisions at each strobe; every point of a 31 by 31 grid of R and C from -15% to +15% in both modes, a reset at ten points of a search, re-tunes after LOCK, the replica's answers switched to the other mode while locked (the code must hold until a re-tune, which finds the new mode's code), and R and C at ±30% | 12 360 checks, 0 failed: every final code equals the code that a comparison of every code against REFM keeps, LOCK within 28 to 37 cycles; 281 listed misses of the exact nearest-code check |
| Reset test (`logic_reset`, Icarus) | power-up with every register and RST_N unknown, reset, then four searches to LOCK, every output sampled each nanosecond | 0 unknown or floating outputs after reset |
| OpenROAD flow (`flow`) | the kit's stock flow at 16 MHz, slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty, 5% derate | 0 violations, setup slack 17.93 ns, hold slack 0.125 ns, 163 cells (28 flip-flops) on a 104.8 by 104.8 µm die |

The nearest-code check compares each final code with the code whose modelled cutoff lies nearest the nominal, and lists a miss without failing. In that run it listed 251 of the 1922 grid points of the sweep and 30 points of the reset, re-tune and code-hold cases. In the 2.1 MHz mode the final code lies one below the nearest at 141 grid points, where the nearest code's VCOMP lies up to 1.5 mV below REFM. In the 760 kHz mode it lies one above at 110 grid points, with its VCOMP 0.1 to 0.9 mV above REFM. REFM was placed with the earlier single-pole model, whose cutoff at a given code lay about 0.5% below the transistors'. With the model now on the transistors' figures, the search keeps one code below the nearest at many points of the 2.1 MHz mode, which the sweep's worst grid error of +1.82% shows as well. Moving REFM and its window for that is left for the next change of the references.

Five planted faults, each a patch that signoff applies to a copy, show that the checks catch a designer's slip: the Miller capacitors at a quarter of their area fail `opamp_dm_pm`; the reversal check with the wrong sense fails `logic_bench`; the fixed capacitor of `capbank_c2` drawn at the size of `capbank_c1`'s fails `tuned_tt`, because the replica tunes on its own bank and the filter's second and fourth integrators then carry too much capacitance; the same patch fails `model_fc_tt`, because the model bench reads the same bank in its block runs and its predicted cutoff moves with the circuit; and a drain of the input pair crossed in the op-amp's layout fails its LVS. signoff takes no goal as the check that a fault fails, so the row `model_fc_tt` holds the model's cutoff at tt to the same bounds as its goal (listed in `signoff/pending`).

## Layout

![Op-amp layout](plots/layout.png)

*The drawn op-amp, 238.2 by 163.0 µm (38 815 µm²): the input pair as a common-centroid array with dummies, the loads and second stages in matched pairs, the Miller capacitors, nulling resistors and CMFB sense network mirrored about the centre line, inside guard rings. Generated by `doc/plots/layout.py` from `build/layout/opamp.gds` of `make layout` at commit d297728.*

The op-amp is signed off on its own by `signoff run signoff/opamp.toml` (DRC on the kit's KLayout deck, LVS with Netgen, a capacitance-only extraction and its loop phase margin in INT5's load, 68.0° to 76.9° at the four corners in the `.ci/run` of commit e6d08b2). Its extraction stands in all six op-amps of every transistor bench. Every other cell is simulated as a schematic with estimated wire loads.
