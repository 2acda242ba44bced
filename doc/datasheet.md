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

RST_N must be held low for at least 10 µs after VDD is valid and at every re-tune. While RST_N is low the logic holds the replica in its reset phase with its bias on, so every op-amp and the bias have settled before the first measurement. `startup` ramps VDD linearly from zero over 10 µs, with every node at 0 V, and times the settling from 90% of VDD until every op-amp's bias current lies within 1% and its output common mode within 5 mV of their final values. In the `.ci/run` of commit ebf325e (schematic cells with the extracted op-amp) that took at most 1.64 µs, at ss_hot, where the slow common-mode trim loop settles last. A faster supply ramp leaves more of the settling after the ramp, so the circuit settles later after VDD is valid.

### Tuning

After RST_N rises, the logic waits 16 reference cycles and then measures. One measurement takes three cycles. In RESET the replica op-amp is in unity gain and the capacitors store its offset. In INTEGRATE the reference VREFP - VREFN drives the replica's 10 kΩ strings for exactly one clock period. While the input switches are open, two small switches hold their reference side at VCM, so no charge from it enters the window. In HOLD the comparators are strobed at the falling clock edge. At the target RC the replica's output VCOMP is about 250 mV.

The search starts at code 12. The coarse phase steps the two upper bits up while VCOMP is above REFH and down while it is below REFL, and stops inside the window or at either end of the range. A reversal is settled by one measurement at the lowest code of the upper coarse value against REFM. The fine phase is a 3-bit binary search against REFM (252.2 mV), which keeps the largest code whose VCOMP is above REFM. Because the replica's bank lies half a unit below the filter's, the search rounds to the nearest code instead of truncating. LOCK rises with the final code after 28 to 37 cycles, and the replica's bias is then switched off. The code holds until the next reset.

![Tuning at tt](plots/tuning.png)

*Tuning transient at tt in the 2.1 MHz mode: VCOMP at each measurement against the three references, the latched decisions and CODE, against reference cycles from the release of RST_N. Generated by `doc/plots/tuning.py` from the `tune` run at tt of the `.ci/run` of commit ebf325e; schematic cells with the extracted op-amp.*

### MODE

`tune_ctrl` decodes MODE[1:0] in a latch that is open while RST_N is low and holds while it is high, so the string switches, LOW and the gated code LCODE change only in reset, and a change of MODE takes effect at the next reset, which re-tunes.

| MODE[1:0] | Cutoff | S1 S2 S3 | LOW | String | Filter capacitance | Replica's second string |
|---|---|---|---|---|---|---|
| 00 | 2.1 MHz | 1 0 0 | 0 | R | C | on |
| 01 | 760 kHz | 0 0 1 | 0 | 2.769 R | C | off |
| 10 | 100 kHz | 0 1 0 | 1 | 1.766 R | 12 C | off |
| 11 | 13 kHz | 0 0 0 | 1 | 13.67 R | 12 C | off |

The replica has no section, and its strings stay in the 2.1 MHz state in every mode. Its second string follows S1, so the 760 kHz, 100 kHz and 13 kHz modes see the same replica and lock the same code, and no bias changes with MODE. `make retune` runs three transistor re-tunes at tt, each with RST_N low for only 1 µs, a tenth of the pin rule, from about 1.2 µs after LOCK. In `make retune` of commit b8d1de7 (schematic cells with the extracted op-amp; its tree also held the regenerated crossing record, so it reads b8d1de7-dirty), a second search in the 2.1 MHz mode measured the same codes as the first and locked the same code 12 in the same 28 cycles, with every VCOMP within 0.001 mV of the first search. With MODE stepped halfway through the reset to the 760 kHz mode, and in another run to the 13 kHz mode, the second search measured the codes of a tuning from power-up in the new mode, locked its code 12 in 28 cycles, and every VCOMP was within 0.004 mV of that tuning.

The low modes therefore rest on ratio tracking. The string segments are rppd of one width, and each section's plates are the bank's own plates eleven times over, so the 12 to 1 capacitor ratio holds at every corner. The strings of 1.766 R and 13.67 R lie 0.9% and 1.5% above the plan's 1.75 R and 13.46 R, because the low modes lack the op-amps' phase lag that lowers the high modes' cutoffs against the replica (design failure log, "Low modes tuned high"). The sections have no series resistor of their own: their switches' resistance gives about 0.03° of lead at 100 kHz against the op-amps' 0.05° of lag. The string switches are sized for their on-resistance at ss_cold, under 0.4% of their mode's R. In the 13 kHz mode all three are off while their taps swing; a block run of `rstring` at ff_hot, kept outside the benches, found 3.4 nA of leakage from the three switches with every tap 0.2 V below the virtual ground, about 0.2% of the string's current there, and `make swing` at ff_hot finds the 13 kHz mode's THD at -83.1 dB or better at its three tones.

## Performance

Every row of the specification at every corner of its own, from `signoff run signoff/puktune.toml` in the `.ci/run` of commit ebf325e on a clean clone, which gave SIGNOFF OPEN: every row is met but the project's own row on the 13 kHz mode's noise, which stands in `signoff/pending`. The transistor rows are simulated with the drawn op-amp's extraction in all six places and every other cell as a schematic with estimated wire loads (signoff reads such runs as "on the schematic"). The model row compares the model with a transistor tuning, the logic rows run the RTL, and the flow rows the routed layout of `tune_ctrl`. The corners are tt (1.2 V, 27 °C, typical R and C), ss_cold (1.08 V, -40 °C, R and C +15%), ff_hot (1.32 V, 85 °C, R and C -15%) and ss_hot (1.08 V, 85 °C, R +15%, C -15%).

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Source |
|---|---|---|---|---|---|---|
| Tuned cutoff, 2.1 MHz mode | 1.995 to 2.205 MHz | 2.096 MHz | 2.097 MHz | 2.096 MHz | 2.121 MHz | transistors |
| Tuned cutoff, 760 kHz mode | 722 to 798 kHz | 770.8 kHz | 774.2 kHz | 756.2 kHz | 763.5 kHz | transistors |
| Tuned cutoff against nominal, 2.1 MHz / 760 kHz mode | | -0.21% / +1.43% | -0.15% / +1.86% | -0.21% / -0.50% | +0.99% / +0.46% | transistors |
| Tuned code, 2.1 MHz / 760 kHz mode | | 12 / 12 | 1 / 1 | 29 / 30 | 12 / 13 | transistors |
| Passband ripple after tuning, 2.1 MHz mode | at most 1 dB | 0.55 dB | 0.74 dB | 0.55 dB | 0.66 dB | transistors |
| Passband ripple after tuning, 760 kHz mode | at most 1 dB | 0.62 dB | 0.73 dB | 0.54 dB | 0.69 dB | transistors |
| Attenuation at 3 fc, 2.1 MHz mode | at least 50 dB | 63.7 dB | 63.8 dB | 63.7 dB | 63.2 dB | transistors |
| Attenuation at 3 fc, 760 kHz mode | at least 50 dB | 63.4 dB | 63.3 dB | 64.1 dB | 63.8 dB | transistors |
| Input noise averaged over the passband, 2.1 MHz mode | at most 60 nV/√Hz | 44.3 nV/√Hz | 41.7 nV/√Hz | 45.1 nV/√Hz | 51.6 nV/√Hz | transistors, extracted op-amp |
| Lock | at most 64 cycles | 28 | 31 | 34 | 28 | transistors |
| Supply current after lock, 2.1 MHz mode | at most 6 mA at tt | 4.64 mA | | | | transistors |
| Model against transistors on tuned cutoff, 2.1 MHz mode | at most 3% | 0.01% | 2.82% | 0.48% | 0.07% | model and transistors |
| Differential loop phase margin, worst op-amp at codes 0 and 31, 2.1 MHz, 100 kHz and 13 kHz mode | at least 60° | 67.1° | 69.3° | 62.5° | 62.2° | transistors |
| CMFB loop phase margin, worst op-amp at codes 0 and 31, same modes, loop broken at the second-stage drains | at least 45° | 57.5° | 64.0° | 51.9° | 52.1° | transistors |
| Start-up settling after a 10 µs linear supply ramp, from 90% of VDD to every bias within 1% and output common mode within 5 mV | at most 10 µs | 0.75 µs | 0.81 µs | 0.68 µs | 1.64 µs | transistors |
| Tuned cutoff within 3%, 2.1 MHz mode (stretch) | 2.037 to 2.163 MHz | 2.096 MHz | 2.097 MHz | 2.096 MHz | 2.121 MHz | transistors |
| Ripple at most 0.7 dB, 2.1 MHz mode (stretch) | at most 0.7 dB | 0.55 dB | **0.74 dB, missed** | 0.55 dB | 0.66 dB | transistors |

The loop margins are those of the worst loop over the three modes that `stability` runs. Both loops are broken by double injection between each op-amp's second-stage drains (DP, DN) and its series output resistors, where the CMFB senses, so the common-mode break opens the CMFB loop and the common-mode path through the filter's network together. The margins hold for that break point, and no other, such as the CMFB amplifier's output, is run. The 760 kHz mode differs from the 2.1 MHz mode only in its string switches. INT5 sets the differential margin: 67.1° at tt and 69.3° at ss_cold in the 2.1 MHz mode, and 62.5° at ff_hot and 62.2° at ss_hot in the 100 kHz mode, with the 2.1 MHz mode 0.3 to 0.6° above. The replica's CMFB loop sets the common-mode margin in the state of the 760 kHz and low modes, with its second string off. Before the low-mode sections, INT5 had 68.6° at ff_hot and the 2.1 MHz ripple was 0.64 dB at ss_cold (design failure log, "Idle sections on the integrator outputs").

The mismatch rows run 16 fixed-seed samples at tt. The 2.1 MHz mode locked codes 11 and 12, from 2.091 to 2.140 MHz (-0.43% to +1.89%), and the 760 kHz mode codes 12 and 13, from 753.2 to 770.6 kHz (-0.89% to +1.39%), within the limits above. The logic and flow rows have no corner of their own.

The low modes are held to rows of the project's own, from the `tune_low` bench in the same run. It tunes each low mode on the transistors with the logic in the loop, as `tune` does, and runs .ac and .noise with the locked code. The passband gain is read at 1 kHz and the noise is averaged from 1 kHz to the nominal cutoff. The bench runs no mismatch samples, to hold CI's time.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Source |
|---|---|---|---|---|---|---|
| Tuned cutoff, 100 kHz mode (`fc_100k`) | 95 to 105 kHz | 101.07 kHz | 101.52 kHz | 99.01 kHz | 99.96 kHz | transistors |
| Tuned cutoff, 13 kHz mode (`fc_13k`) | 12.35 to 13.65 kHz | 13.10 kHz | 13.18 kHz | 12.83 kHz | 12.96 kHz | transistors |
| Tuned cutoff against nominal, 100 / 13 kHz mode | | +1.07% / +0.73% | +1.52% / +1.39% | -0.99% / -1.28% | -0.04% / -0.34% | transistors |
| Tuned code, 100 / 13 kHz mode | | 12 / 12 | 1 / 1 | 30 / 30 | 13 / 13 | transistors |
| Passband ripple, 100 kHz mode (`ripple_100k`) | at most 1 dB | 0.57 dB | 0.58 dB | 0.61 dB | 0.59 dB | transistors |
| Passband ripple, 13 kHz mode (`ripple_13k`) | at most 1 dB | 0.60 dB | 0.59 dB | 0.63 dB | 0.61 dB | transistors |
| Attenuation at 3 fc, 100 kHz mode (`atten_100k`) | at least 50 dB | 63.4 dB | 63.2 dB | 64.2 dB | 63.8 dB | transistors |
| Attenuation at 3 fc, 13 kHz mode (`atten_13k`) | at least 50 dB | 63.5 dB | 63.2 dB | 64.4 dB | 64.0 dB | transistors |
| Input noise from 1 kHz to cutoff, 100 kHz mode (`noise_100k`) | at most 130 nV/√Hz | 78.4 nV/√Hz | 71.2 nV/√Hz | 83.5 nV/√Hz | 91.5 nV/√Hz | transistors, extracted op-amp |
| Input noise from 1 kHz to cutoff, 13 kHz mode (`noise_13k`) | at most 205 nV/√Hz | 192.9 nV/√Hz | 175.2 nV/√Hz | **206.1 nV/√Hz, open** | **225.9 nV/√Hz, open** | transistors, extracted op-amp |
| Lock, 100 / 13 kHz mode (printed) | | 28 / 28 | 31 / 31 | 34 / 34 | 28 / 28 | transistors |
| Supply current after lock, 100 / 13 kHz mode (printed) | | 4.64 / 4.64 mA | 2.80 / 2.80 mA | 6.95 / 6.95 mA | 4.19 / 4.19 mA | transistors |
| Largest VCOMP difference between the two low modes' tunings, strobe by strobe (printed) | | 0.0000 mV | 0.0000 mV | 0.0000 mV | 0.0000 mV | transistors |

The noise rows are those of the source design, 130 and 205 nV/√Hz at 100 kHz and 13 kHz, and the low modes draw 4.64 mA at tt against its 6.1 and 5.2 mA at 3 V. Every row is met but the 13 kHz noise at ff_hot and ss_hot. There 55% of the noise power is the strings' thermal noise and most of the rest the op-amps' input-pair flicker noise. A larger input pair lowers it to 196 nV/√Hz at ss_hot but takes INT5's margin below 60°, so the row stays open after three attempts (design failure log, "Input noise of the 13 kHz mode").

The project holds the circuit to four rows of its own on the replica and the comparators, beside the specification's, from the same run. They guard the tracking on which the tuned cutoff rests. Three more rows of its own hold the model to the transistors (`model_ripple`, `model_vcomp` and `model_fc_tt`, in "Model and cutoff error").

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Source |
|---|---|---|---|---|---|---|
| Output common mode of every op-amp against VCM, integrators at codes 0 and 31 and the replica in HOLD (`output_cm`) | at most 5 mV | 0.07 mV | 1.07 mV | 0.25 mV | 0.09 mV | transistors |
| Comparator threshold shift for a signal common mode of VCM ± 20 mV, worst comparator (`cmp_cm_shift`) | at most 1 mV | 0.06 mV | 0.63 mV | 0.06 mV | 0.19 mV | transistors |
| Comparator offset at REFM, signal pair at the replica's HOLD common mode, 16 samples (`cmp_offset`) | at most 1 mV σ | 0.52 mV | 0.44 mV | 0.73 mV | | transistors |
| Replica op-amp offset in unity gain at the end of RESET, 16 samples (`replica_offset`) | at most 0.5 mV σ | 0.37 mV | | | | transistors |

The comparator's offset is measured at tt, ss_cold and ff_hot, because its preamplifier's gain is least at ff_hot and its input pairs' headroom least at ss_cold. The row `output_cm` runs without mismatch. `make cm_mismatch` of commit 8f84681, before the low modes, ran the same deck over 16 fixed-seed mismatch samples at tt, and every op-amp's output common mode stayed within 4.77 mV of VCM (INT1 at code 0, sample 12). Over the 16 samples the worst op-amp of each sample lay 2.48 to 4.77 mV from VCM, and the σ of each op-amp's distance from VCM was 0.71 to 1.29 mV, so a larger population will put a few op-amps more than 5 mV from VCM. The spread is mismatch of the op-amps and their common-mode trim loop, which the row does not judge.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Self-checking logic testbench, failed checks | 0 | 0 | RTL in Icarus, with the model's replica |
| Reset test, unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Routing and DRC violations after the OpenROAD flow | 0 | 0 | routed layout |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 17.95 ns | routed layout |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.132 ns | routed layout |

![Magnitude response](plots/response.png)

*Magnitude response of every mode at the four corners, with the tuned code held, and the band edges against each mode's nominal cutoff. Generated by `doc/plots/response.py` from the `tune` and `tune_low` runs of the `.ci/run` of commit ebf325e; schematic cells with the extracted op-amp.*

![Input noise](plots/noise.png)

*Input-referred noise density of the 2.1 MHz mode at the four corners. The limit applies to the average over the passband. Generated by `doc/plots/noise.py` from the `tune` runs of the `.ci/run` of commit ebf325e; schematic cells with the extracted op-amp.*

The peak swing of every integrator at the largest input, and every row at four crossings inside the specification's ranges, are in the record "Crossings and peak swing". `make swing` of commit b8d1de7 drives three tones in every mode at tt, ss_cold and ff_hot: 0.1 and 0.5 of the nominal cutoff (210 kHz and 1.05 MHz in the 2.1 MHz mode) and the frequency at which INT2 peaks near the band edge. INT2 reaches at most 396 mV peak differential at the last. At those three tones THD stays below -82 dB, the least at ff_hot (-82.13 dB at 210 kHz in the 2.1 MHz mode), and in the 13 kHz mode at ff_hot, where every string switch is off and leaks from the swinging taps, it is -83.1 dB or better. Tones between 210 kHz and 1.05 MHz in the 2.1 MHz mode, which `make swing` does not drive, distort more, above -82 dB at ff_hot. `make crossings` of commit 922647b runs `tune_low` too, and the low modes meet every row at every crossing but the 13 kHz noise with R and C at +15% at ff_hot (221 nV/√Hz). Every operating point of `make opgrid` of commit d297728 over ss and ff, -40 and 85 °C, 1.08 and 1.32 V, and R and C at -15%, 0 and +15%, in the two high modes, is reached directly or by gmin stepping.

## Model and cutoff error

`puktune/model.py` holds the leapfrog prototype from `scipy.signal`, each integrator with its bank's capacitance and series resistance at the code, the capacitance at its virtual ground, and the op-amp's open-loop gain A0 (1 + s/ωz) / ((1 + s A0/ωt)(1 + s/ωp2)), and the replica over one measurement. The replica model carries its second string, the same op-amp, the 1.58 gain on the op-amp's offset, the charge that the input switch brings into the window and the comparators' thresholds, and runs the same search as `tune_ctrl`. Its noise model carries every resistor's thermal noise and each op-amp's input noise to the output.

The `model` bench tunes the 2.1 MHz mode on the transistors first. It then takes every parameter from block simulations at the corner: the strings in all four modes, the banks and the low-mode sections at every code, and the op-amp's response measured in INT2's own bank at the transistors' code, with the strings and an idle section as load, whose DC gain, gain-bandwidth, second pole and zero are fitted from 1 kHz to 20 MHz (the fit fails where it misses a point by more than 1%). The op-amp's input noise is measured from 100 Hz, so the model carries its flicker noise into the low modes. The bench compares the model with the transistors on the tuned cutoff, on the ripple and cutoff at the transistors' code, and on VCOMP at the strobe of the transistors' final code in the tuning transient. In the low modes it takes the code of the model's own search, checks that the transistors' VCOMP error could not move it, and compares the model with a transistor .ac and .noise run at that code. The figures below are those of the same `.ci/run` of commit ebf325e, with the extracted op-amp and every other cell as a schematic in the block runs.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Op-amp DC gain, gain-bandwidth, second pole and zero in INT2's bank | 49.8 dB, 110.7, 33.2, 59.7 MHz | 50.5 dB, 79.8, 27.7, 44.9 MHz | 48.3 dB, 149.7, 39.0, 87.6 MHz | 48.5 dB, 103.0, 33.5, 66.4 MHz |
| Op-amp input noise at 1 kHz and 10 kHz | 87.4, 28.0 nV/√Hz | 77.2, 24.8 nV/√Hz | 93.9, 30.0 nV/√Hz | 99.7, 31.9 nV/√Hz |
| Capacitance at each virtual ground, with an idle section | 2.64 pF | 2.43 pF | 2.94 pF | 2.53 pF |
| Charge of the input switches in the window | -0.1 fC | 3.2 fC | -39.3 fC | 3.8 fC |
| Replica output common mode in HOLD | 350.0 mV | 350.6 mV | 349.9 mV | 350.0 mV |
| REFM comparator threshold against REFM, at that common mode | +0.09 mV | +0.22 mV | +0.03 mV | +0.16 mV |
| Replica VCOMP at code 16, transistors / model | 233.68 / 233.34 mV | 177.90 / 177.80 mV | 318.73 / 318.02 mV | 235.56 / 235.18 mV |
| VCOMP at the final code's strobe, transistors / model (row `model_vcomp`, at most 1 mV) | 253.63 / 253.30 mV | 252.41 / 252.38 mV | 253.66 / 253.27 mV | 255.54 / 255.24 mV |
| Passband ripple at the transistors' code, transistors / model (row `model_ripple`, at most 0.1 dB apart) | 0.554 / 0.524 dB | 0.743 / 0.669 dB | 0.545 / 0.579 dB | 0.664 / 0.601 dB |
| Cutoff at the transistors' code, model against transistors | +0.01% | +0.11% | +0.48% | -0.07% |
| Tuned code, model / transistors, 2.1 MHz mode | 12 / 12 | 0 / 1 | 29 / 29 | 12 / 12 |
| Tuned cutoff, model, 2.1 MHz mode | 2.096 MHz | 2.156 MHz | 2.106 MHz | 2.119 MHz |
| Tuned cutoff, transistors, 2.1 MHz mode | 2.096 MHz | 2.097 MHz | 2.096 MHz | 2.121 MHz |
| Model against transistors (row `model_fc`, at most 3%) | +0.01% | +2.82% | +0.48% | -0.07% |
| Tuned code and cutoff, model, 760 kHz mode (not judged) | 12, 766.6 kHz | 1, 768.9 kHz | 30, 755.9 kHz | 13, 758.1 kHz |
| Low modes' code, model, and its VCOMP margin to REFM against the transistors' VCOMP error | 12, 0.22 mV | 1, 1.66 mV | 30, 0.46 mV | 13, 1.99 mV |
| Model against transistors at that code, cutoff 100 / 13 kHz mode (not judged) | 0.12% / 0.30% | 0.19% / 0.31% | 0.33% / 0.33% | 0.22% / 0.36% |
| Model against transistors at that code, ripple 100 / 13 kHz mode (not judged) | 0.081 / 0.061 dB | 0.083 / 0.061 dB | 0.076 / 0.054 dB | 0.098 / 0.071 dB |
| Input noise, model, 2.1 MHz / 13 kHz mode (not judged) | 43.5 / 193.1 nV/√Hz | 40.0 / 175.6 nV/√Hz | 44.1 / 205.1 nV/√Hz | 50.9 / 226.5 nV/√Hz |
| Model against transistors, 13 kHz noise (not judged) | 0.11% | 0.22% | 0.52% | 0.26% |

With its second pole, zero and virtual-ground capacitance, the model's ripple lies within 0.08 dB of the transistors' and its cutoff within 0.5% at the same code at every corner, in the 2.1 MHz mode and in both low modes, and its 13 kHz noise within 0.6%. The model's 760 kHz, low-mode and noise figures are printed for comparison and are not judged. The model bench's own transistor tuning gave the same codes and cutoffs as `tune`. At tt the fresh parameters lie within 0.001% of the committed `puktune/parameters_tt.json` on which the logic testbench runs (goal `spec.parameters_drift`, at most 0.5%), and the model's tuned cutoff there is 2.096 MHz (row and goal `model_fc_tt`, 1.995 to 2.205 MHz).

At ss_cold the model keeps code 0 and the transistors code 1. At code 1 the transistors' VCOMP lies just above the REFM comparator's threshold (REFM with its 0.22 mV offset) and the model's just below it, so a VCOMP error of a few hundredths of a millivolt moves the code by one step and the row `model_fc` reads 2.82% there, within its 3% but with its margin resting on that.

Two block figures set the tracking of the replica. While its input switches are open, two small switches hold their reference side at VCM, so the charge that enters the window is within 4 fC of zero at tt, ss_cold and ss_hot. The -39 fC at ff_hot is no charge: the reference string, with 190 mV across it, passes a current as if it were 8630 Ω against the 8495 Ω that the bench measures with 10 mV across, and the model bench counts the difference as a window charge (design failure log, "Window charge that did not track"). In HOLD the replica's outputs sit within 0.6 mV of VCM at every corner, held by the op-amp's common-mode trim loop, and the comparators' thresholds move by at most 0.22 mV with them.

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

`tune_ctrl` is synthesisable SystemVerilog. It runs in the transistor benches through ngspice's d_cosim on Icarus, and on its own in three checks. Beside the search it decodes MODE[1:0] into S1, S2, S3 and LOW in four latches that are open while RST_N is low (the kit's sg13g2_dllrq after synthesis), and gates the code to the sections (LCODE = CODE while LOW is high, 0 otherwise). The figures below are those of the same `.ci/run` of commit ebf325e. The model parameters on which the logic testbench runs, `puktune/parameters_tt.json`, were written by `make parameters` before commit 922647b, and the model bench of that `.ci/run` found its fresh parameters at tt within 0.001% of them.

| Check | What it runs | Result |
|---|---|---|
| Logic testbench (`logic_bench`, cocotb on Icarus) | the model's replica at tt parameters gives the decisions at each strobe; every point of a 31 by 31 grid of R and C from -15% to +15% in all four modes, with the decoded controls checked in reset, at LOCK and while MODE changes with RST_N high; a reset at ten points of a search, re-tunes after LOCK, every ordered pair of modes switched while locked (the code and controls must hold until a re-tune, which finds the new mode's code), and R and C at ±30% | 33 644 checks, 0 failed: every final code equals the code that a comparison of every code against REFM keeps, LOCK within 28 to 37 cycles; 652 listed misses of the exact nearest-code check |
| Reset test (`logic_reset`, Icarus) | power-up with every register and RST_N unknown, reset, then sixteen searches to LOCK, four in each mode, every output sampled each nanosecond | 0 unknown or floating outputs after reset |
| OpenROAD flow (`flow`) | the kit's stock flow at 16 MHz, slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty, 5% derate; MODE and the decoded controls untimed, because they change only in reset | 0 violations, setup slack 17.95 ns, hold slack 0.132 ns, 188 cells on 11 505 µm² |

The nearest-code check compares each final code with the code whose modelled cutoff lies nearest the nominal, and lists a miss without failing. In that run it listed 604 of the 3844 grid points of the sweep and 48 points of the reset, re-tune and code-hold cases. Over the 961 grid points of each mode, the final code lies one below the nearest at all 209 listed points of the 2.1 MHz mode, where the nearest code's VCOMP lies just below REFM, and one above it at all 251 listed points of the 13 kHz mode, whose strings were centred on the transistors' corners rather than on the model's tt grid. The 760 kHz and 100 kHz modes list 74 and 70 points, on both sides. REFM was placed for the high modes with the earlier single-pole model, and the sweep's worst grid errors of +2.00% to -1.71% show the effect of the misses on the tuned cutoff. Moving REFM and its window for that is left for the next change of the references.

Five planted faults, each a patch that signoff applies to a copy, show that the checks catch a designer's slip: the Miller capacitors at a quarter of their area fail `opamp_dm_pm`; the reversal check with the wrong sense fails `logic_bench`; the fixed capacitor of `capbank_c2` drawn at the size of `capbank_c1`'s fails `tuned_tt`, because the replica tunes on its own bank and the filter's second and fourth integrators then carry too much capacitance; the same patch fails `model_fc_tt`, because the model bench reads the same bank in its block runs and its predicted cutoff moves with the circuit; and a drain of the input pair crossed in the op-amp's layout fails its LVS. signoff takes no goal as the check that a fault fails, so the row `model_fc_tt` holds the model's cutoff at tt to the same bounds as its goal (listed in `signoff/pending`).

## Layout

![Op-amp layout](plots/layout.png)

*The drawn op-amp, 238.2 by 163.0 µm (38 815 µm²): the input pair as a common-centroid array with dummies, the loads and second stages in matched pairs, the Miller capacitors, nulling resistors and CMFB sense network mirrored about the centre line, inside guard rings. Generated by `doc/plots/layout.py` from `build/layout/opamp.gds` of `make layout` at commit d297728.*

The op-amp is signed off on its own by `signoff run signoff/opamp.toml` (DRC on the kit's KLayout deck, LVS with Netgen, a capacitance-only extraction and its loop phase margin in INT5's load, 68.0° to 76.9° at the four corners in the `.ci/run` of commit ebf325e). Its extraction stands in all six op-amps of every transistor bench. Every other cell is simulated as a schematic with estimated wire loads.
