# Design failures

Each entry gives what failed, the cause that was found and the fix that went in.

## Comparator decisions flipped by the strobe kick

The first tuning run at tt locked at code 0. Every comparator answered "below" although VCOMP read 256 mV against RefL of 233.8 mV. The comparator alone decided correctly from ideal sources, and wrongly with 2 kΩ in series with its signal inputs while the references had 100 Ω.

Cause: the StrongARM's input devices (32/2 µm, four of them) pull their channel charge through the gates when the tail switches on. The kick, about 100 fC, lands as a larger voltage on the higher-impedance replica outputs than on the references, and with the pairs at different operating points it does not cancel.

Fix: the input devices are 16/2 µm, and each of the four inputs has the same RC (rppd of about 5 kΩ and 0.49 pF of cmim, 2.6 ns) inside the cell. The kick now lands alike on all four gates and cancels. With a 5 kΩ source on the signal inputs the threshold was correct to ±1 mV at tt.

## Tuned cutoff 4.7% low

With the references of the plan, `tune` at tt locked codes 13 and 14 and gave 2.002 MHz and 723 kHz, both about 4.7% low.

Cause: the series resistance of every bank unit (the phase-lead compensation) lowers the filter's -3 dB frequency. With near-ideal amplifiers in a diagnostic run, the filter at code 12 gave 2.105 MHz with ideal capacitors and 2.026 MHz with ideal capacitors and the series resistors. The replica integrates for a whole clock period and does not see the resistance, so it tunes the RC product correctly and the filter still lands low. The error follows RC and the unity-gain frequency together, so it is the same at every corner.

Fix: VREFP - VREFN is trimmed from 400 mV to 381 mV, which scales VCOMP and the whole comparator window together. RefM alone was not moved, because that shifts the coarse window against RefL and RefH.

## Tuning transient too slow

The first tuning transient took 115 s for 1.6 µs, which would make one `tune` run about 6 minutes.

Cause: ngspice lowers the transient tolerance trtol to 1 whenever XSPICE devices are present, and the 0.5 ns step limit of the plan forced more steps still.

Fix: `.option xtrtol=7` and a 5 ns step limit, since the clock edges set the step anyway. VCOMP at each measurement moved by less than 0.1 mV, and 2.3 µs of tuning took 33 s instead of 38 s with a 2 ns limit. A whole `tune` run (both modes) takes about 1.9 minutes, which is still above the 1.5 minutes that the plan allows.

A third attempt ran every .ac with KLU in a deck of its own and kept Sparse for the .noise deck alone. KLU gave the same response to the eighth digit of the cutoff in a quarter of the time (4.7 s against 17.2 s for the 760 kHz mode at tt). One `tune` run at tt then took 127 s against 154 s before, with the extracted op-amp in all six places. The two tuning transients take about 50 s each, so the plan's 1.5 minutes stays out of reach without a shorter transient.

## Stability bench slow and broken

The first `stability` deck ran 10.6 minutes at tt and then aborted. Vectors of earlier plots were named with a syntax that ngspice does not take, the replica was selected by a numeric compare of a string, and every `ac` fell back to source stepping for its operating point.

Fix: the deck was rewritten around two copies of `puktune_core` (codes 0 and 31) with Middlebrook double injection at each op-amp's probe resistor. Every signal node has a nodeset at VCM, the op-amp internals have corner-neutral nodesets and the decision latches start at their static levels. The operating point now converges directly at every corner, and a corner takes 67 to 87 s.

## Operating point left the decision latches metastable

With the signal nodes starting at 0 V, Newton iteration found no solution at ss_cold, and gmin stepping left the NOR latches of the decisions halfway. The nodesets above cured it. A 0.1 Ω supply resistance in the stability deck also made the operating point take about 500 iterations, so that deck uses a plain supply source.

## First stage under its current budget

The op-amp's first stage drew 149.7 µA per side at tt against the budget of at least 150 µA. The bias resistor was shortened from 28 to 27.6 µm (152 µA per side, 878 µA per op-amp), and the Miller capacitors were enlarged from 46 to 46.8 µm square to take back the rise in unity-gain frequency.

## Unity-gain frequency outside its window (open)

The plan holds every op-amp's unity-gain frequency in its loop to 80 to 160 MHz. INT5, with its 2 pF pin load, reaches unity gain at 67 MHz at ss_cold, and the gain-bandwidth at 2 MHz is 165 to 167 MHz at ff_hot. The corner spread of about 1.9 and the spread between integrators together exceed the window of 2. The ripple rows, which this window protects, are met at every corner (0.55 to 0.62 dB), so the window is kept as an open budget item rather than chased.

## Tuned cutoff spread by comparator offset

With the kit's mismatch models, 16 samples of `tune` at tt locked codes 9 to 14 in the 2.1 MHz mode, and sample 2 gave 1.959 MHz, outside the limit (run `signoff run`, schematic). The filter's own mismatch moves the cutoff by less than 0.1%, so the spread is in the tuning.

Cause: the comparator's input-referred offset, measured alone at 8 seeds with a slow input ramp, was 6.1, 9.1, -9.5, -6.5, -0.7, 1.3, 3.2 and -1.7 mV (σ about 6 mV) against the budget of 1 mV. The four input devices shared one tail, and the gates at 0.475 V sit 250 mV above those at 0.225 V, so the two low-gate devices carried nearly all the current and the threshold hung on VOUTN against REFN alone. Larger input devices (32/4 µm) stopped the cell from deciding at all within the strobe. This was the first recorded attempt on the row `fc_2m1_mismatch`.

The second attempt put a static preamplifier ahead of the latch. Its first stage has two PMOS pairs with their own tails and n-wells, pair 1 on (INP, REFP) and pair 2 on (REFN, INN), so each pair works near balance at the threshold and a gain mismatch between the pairs multiplies only the common-mode difference of a few mV. The steps on the way, each with `signoff sim` runs at tt:

- Inputs of 80/1 µm with 10 µA tails and 15 kΩ loads gave a gain of 13.5, but time constants of 6 to 9 ns would have left about 0.4 mV of settling error at the strobe. The tails went to 40 µA, the loads to 10 kΩ and the inputs to 160/0.5 µm, in weak inversion, with a second gain stage behind.
- With the `bias` cell feeding the tails, 2 of 16 offset runs stopped at the first strobe with "timestep too small", because the NOR latches started metastable. The offset deck now sets nodesets on the decision latches.
- Splitting the mismatch by device group gave 0.40 mV from the inputs, 0.38 mV from the 1 × 38.5 µm first-stage load resistors and 0.21 mV from the rest. The load resistors went to 2 × 77 µm, which cut their share to 0.18 mV.
- At ff_hot the decision flipped nine times over 1.2 mV of ramp. This was numerical, and one clean crossing remained with a 0.5 ns step limit, which the offset deck uses.
- The operating point of the core fell back to gmin or source stepping once the preamplifier tails were on, and the stability deck took 10 minutes at ss_cold. The core now carries nodesets for the comparator bias.

Fix: the comparator offset is 0.545 mV σ over 16 samples at tt (row `cmp_offset`), the strobe kick on the replica output fell from 5.35 mV to at most 0.61 mV, and the latch decides 1.1 to 2.2 ns after the strobe. Sixteen samples of `tune` at tt locked codes 10 and 11, 2.084 to 2.133 MHz and 769.1 to 770.3 kHz, which meets both mismatch rows (schematic op-amp).

## Replica op-amp offset over its budget

The first whole `signoff run` with the `offset` deck gave 0.675 mV σ over 16 samples at tt for the replica op-amp (row `replica_offset`, at most 0.5 mV), with the schematic op-amp of the first circuit. Its first-stage loads were one pair of 25/1 µm devices under the CMFB alone.

The first attempt on the row resized the op-amp. The first-stage loads were split into a fixed part and a CMFB part: 42/3 µm devices mirrored 6:1 from a VBL diode (7/3 µm) that two more fingers of the input pair feed, and 14/2 µm devices mirrored 4:1 from the CMFB diode. The tail went to 256 µm, and two IB/4 pull-ups keep XP and XN out of the rail while the CMFB settles. With the extracted op-amp in the replica, `signoff sim signoff/puktune.toml offset --corner tt` gave 0.462 mV σ over the 16 samples, which meets the row with 8% to spare. Sample 5 alone reads -1.19 mV. Switching off the mismatch of every device but the op-amp's left that sample's offset unchanged, so the spread is the op-amp's own.

A sweep of the extracted op-amp alone in unity gain at tt (150 seeds, outside the benches) split the σ of 0.37 mV into 0.26 mV from the input pair, 0.17 mV from the fixed loads and 0.21 mV from the CMFB loads. The kit's per-device length spread of 2 nm adds a current error that no area divides, and the loads' share grows with their gm against the pair's. The same sweep with the loads at 6 µm, the CMFB loads at 28/4 µm and the pair at 1 µm length gave 0.26 mV, which is the next step if the margin is needed; it widens the load row of the layout by half again.

## Extracted op-amp off its common mode

With the op-amp's layout in place of its schematic, `startup` at ss_cold failed: the output common mode settled at 0.380 V instead of 0.355 V, outside the 30 mV that the bench allows, and in another run the transient stopped at 9.4 µs with "timestep too small".

Cause: the layout drew the fixed loads as 8 fingers of 5.25 µm while the schematic and the VBL diode use 3.5 µm fingers. LVS compares total width only, so it matched, but the narrow-width shift of the threshold made the drawn loads carry 9% more current than the 6:1 mirror intends. The CMFB then had to take that back through its pair, whose diode-loaded gain is only about 2, and the common mode moved by 25 mV. A DC run of the op-amp alone in resistive feedback showed the same 0.380 V with the schematic at 8 fingers, which pinned the cause.

Fix: the load row is drawn as 24 fingers of 3.5 µm (12 per side, ABBA order, dummies at both ends). The extracted op-amp now sits at 0.3555 V at ss_cold, as the schematic does, and `startup` settles in 0.82 µs there.

## Extracted op-amp slowed every transient

With the extracted op-amp in all six places, one `tune` run at tt did not finish within the bench's 10 minutes while about ten other ngspice runs shared the eight cores. A transient of 0.6 µs took 77 s against 9 s with the schematic op-amp, with the same 1977 Newton iterations. Each iteration cost nine times as much: with the 179 extracted capacitors of each op-amp removed the run took 20 s, and with those under 1 fF removed 26 s, so the time went into solving the larger, denser matrix with Sparse 1.3.

Fix: the transient decks use KLU, which took 12.5 s for the same run with the same iterations, and `stability` gives the same margins with KLU in 91 s instead of 132 s. KLU has no noise analysis, so the small-signal deck of `tune` keeps Sparse. With KLU, sample 13 of the 16 mismatch samples of `tune` found no operating point, where Sparse had found one by source stepping. A 1 TΩ shunt at every node (`rshunt`) let it converge, and `tune` and `offset` carry it.

## Crossing runs refused by signoff

`signoff sim --at rsh_rppd=... --at cap_carea=...` stopped the deck benches with "the deck of bench startup never uses {cap_carea}": the decks take the sheet resistance and the MIM capacitance only through the kit's models. The `stability`, `startup` and `offset` decks now print both values of the run beside their figures, so every crossing run records the kit values that it used.

## Junction areas put on the wrong net by the finger merge

Reading the merge of the extracted fingers again showed that it summed every finger's drain area into whichever of the two nets sorted first, so a finger drawn the other way round put its drain area on its source net. Six of the 22 merged devices were affected: the tail, the VBL diode, the CMFB tail, the CMFB pair and its diode on VCMC. The largest shift was on the VBL diode, whose drain area on VBL goes from 1.86 to 2.38 µm²; the pair, the loads and the second stage are drawn one way round and were right.

Fix: the merge adds each finger's drain area and perimeter to the net on its drain and its source's to the net on its source. A test with two fingers drawn opposite ways and unequal areas fails on the old merge and passes on the new one. With the fix, the CI run of commit 8d05fea moved the CMFB margins by 0.03° and the start-up times by at most 12 ns against the run before it; every other figure of the results table is unchanged.

## Reference trim put down to the wrong cause

The trim of VREFP - VREFN from 400 to 381 mV was put down to the banks' series resistance, from a diagnostic run with near-ideal amplifiers. The model bench, which takes every block's figures at the corner, showed otherwise. With the real op-amp, the series resistance's phase lead and the op-amp's lag cancel, and the op-amp's finite gain-bandwidth acts on the filter and on the replica alike (3.4% on VCOMP at tt), as the second string intends. The model with the blocks' figures alone put the 2.1 MHz mode at code 8 and 2.222 MHz, 4% above the transistors' code 10 and 2.137 MHz.

Cause: while the replica's input switch is open, its reference side (the 100 µm mode switch of the string, the 120 µm input switch and the wiring) charges to VREFP or VREFN. When the switch closes, that charge flows into the virtual ground at once. The window deck of the model bench measures it as 100 fC of differential charge at tt, which is 2.6 ns more of integration than the 62.5 ns period, or 4.2% of VCOMP. A transient of the replica at code 12 showed VCOMP 10 mV ahead of the model within the first 3 ns of INTEGRATE and parallel to it after.

Fix: the model carries the measured window charge, which brings it to within 0.6% of the transistors at tt. The trim stays, and the comments and the user guide give this cause. Moving the switch's charge out of the window (a reset of the reference side to VCM in RESET) would remove the trim, and was not done.

## Comparator threshold moved by the replica's common mode

At ff_hot the 2.1 MHz mode locked code 26 where the model, with the comparators' thresholds from a slow ramp at VCM, gave 27 and 28. The tuning transient showed the REFM comparator deciding "below" at code 27 with VCOMP at 252.7 mV, 3 mV above REFM. A transistor run of the replica alone at code 26 gave VCOMP within 0.3% of the model's in both modes, so the replica was not the cause.

Cause: in HOLD the replica's outputs sit 15 mV below VCM at ff_hot (334.8 mV at code 16), and 2 mV below at tt, while the comparators' reference pairs sit at VCM. The two PMOS pairs of `cmp` then carry different currents, and the threshold moves. With the signal pair 15.3 mV below VCM, the three comparators' thresholds at ff_hot moved from +0.3 mV to +6.1 to +7.3 mV, which is about 2.5% of VCOMP and two codes.

Fix: the model bench runs the replica through one measurement for its output common mode, and measures the comparators there, with each level reached as the replica reaches it (VCM in RESET, a ramp over INTEGRATE, held through HOLD). The circuit is unchanged. The threshold shift lowers the tuned code at ff_hot and puts the 760 kHz mode there at 794 kHz against its 798 kHz limit. Holding the replica's output common mode at VCM in HOLD, or a comparator whose pairs share one tail, would remove it.

## Mismatch samples that changed from build to build

The `.ci/run` of commit 8d597f2 failed: four of the 16 mismatch samples of `tune` and one of `offset` found no operating point ("Transient op failed, timestep too small", a singular matrix at a node of the replica's second string), while a `signoff run` on the same sources in the working tree had passed every sample an hour before.

Cause: Magic writes the extracted capacitors and passive devices of the op-amp in an order that changes from one extraction to the next, and the finger merge kept that order. ngspice numbers the nodes and draws each device's mismatch in the order of the netlist, so every build simulated other samples with another matrix ordering. Two extractions of the same layout held the same 217 elements in different orders.

Fix: the merge sorts the devices and the other elements and names them by their place in that order, so that every build writes the same netlist. A test reverses the input netlist and compares the two outputs. With the one order, samples 3 and 9 of `tune` found no operating point in the new .ac deck under KLU, which had no shunt. It now carries the same 1 TΩ shunt as the tuning deck, and all 16 samples of `tune` and `offset` ran.

## Comparator preamplifier in triode at ff_hot

A review of the tuning at ff_hot found the REFM comparator deciding "below" with VCOMP 3 to 6 mV above REFM. The preamplifier's tails followed the constant-gm bias (23, 40 and 61 µA at ss_cold, tt and ff_hot) into fixed 10 kΩ loads, so the load drop grew with the current while the low input pair's source sat at only 0.55 V at ff_hot. That pair had 27 mV across it, the preamplifier's gain fell from 25 to 3.2, and a signal common mode 12 mV below VCM moved the threshold by 5.3 mV. The comments of the cell gave a headroom and a gain that the circuit did not have.

Fix: the comparator's tail current is now a transistor's source-gate voltage across an rppd resistor (M19, M20 and R2 in `bias`), so the load drop follows the input pairs' own VSG. Every input device keeps at least 176 mV of drain-source voltage over ss and ff at -40 and 85 °C and 1.08 and 1.32 V (bench `headroom`), and the preamplifier's gain is 14.7 at ff_hot and 13 to 62 over that grid. Three steps on the way failed. Wider second-stage devices (160 µm) slowed the first stage through their Miller capacitance and left a +2.6 mV threshold at ss_cold, so they went back to 80 µm. With the new preamplifier the offset at ff_hot was 1.02 mV σ, most of it the latch's own, and wider regeneration devices with a weak latch tail brought it to 0.76 mV σ. At ff_hot, gear integration with 0.5 ns steps damped the latch's regeneration and gave wrong decisions near the threshold, so the offset bench forces 50 ps steps for 3 ns after each strobe.

## Window charge that did not track

The charge of the replica's input switches reached the capacitors at the start of every window: 100 fC at tt and 66.5 fC at ff_hot, about 1.4% of cutoff between those corners, which the trim of VREFP - VREFN to 381 mV cancelled at tt alone.

Fix: two 20 µm nMOS switches hold the reference side of the input switches at VCM while they are open, driven by the NOR of PHI and its buffered copy, so the hold opens before the input switches close and closes after they open. VREFP - VREFN is back to 400 mV. The window charge is now -0.4 fC at tt and 2.0 fC at ss_cold. At ff_hot -40 fC remain, and they are no charge: the replica's reference string, with 190 mV across it, passes a current as if it were 8630 Ω, against the 8495 Ω that the model bench measures with 10 mV across. The model bench takes that current as a window charge, so the model carries it.

## Output common mode off VCM

In HOLD the replica's outputs sat at 356.1 mV at ss_cold and 334.8 mV at ff_hot. The CMFB controlled 6.5 IB of each side's 15.5 IB load, and the fixed 6:1 mirror from VBL and the 4:1 CMFB mirror lost their ratios as XP moved against VBL and VCMC from corner to corner.

Putting more of the load under the CMFB, or a wider CMFB pair, lowered the pole at VCMC, and the CMFB margin fell to 28 to 47° before the error came under 5 mV. Integrating the error onto VBL still left 7 to 17 mV, from the slow mirror's own drain-source mismatch. Fix: a slow loop integrates the common-mode error onto the reference gate of the CMFB pair (VCMX), through a pair at 1/128 of the main pair's W/L, a long 1/24 µm mirror and 0.4 pF, which puts its corner near 1 MHz. The fast CMFB path is unchanged. The worst error over the four corners is 1.03 mV (row `output_cm`), and 1.28 mV over ss and ff at -40, 27 and 85 °C and 1.08 to 1.32 V on the op-amp alone. Start-up at ss_hot grew from 0.74 to 1.66 µs, because the slow loop settles last.

## Well junctions refused in the extraction

The op-amp's extraction had no well-to-substrate junction, so the input pair's tail missed about 100 fF. A kit diode (`ddnwpsub`) or a plain `D` element in the extracted netlist was refused by the sign-off's extraction check, which takes kit devices, resistors and capacitors only. Fix: `layout/wells.py` reads each merged n-well's area and perimeter from the GDS, the merge names each well by the bulk net of the pMOS devices inside it, and each well gets a capacitor from the kit's junction figures at 0.75 V of reverse bias (93 fF on TAIL, 40 fF on CMT, 170 fF on VDD).

## Search that truncated, and a bank that ran out of range

The fine search kept the largest code whose VCOMP lay above REFM, with REFM 1.44% below the target. One code step is 2.9% of the capacitance at code 0 and 1.5% at code 31, so no single offset rounds at every code, and the model put the final code one below the nearest at 285 of 961 grid points in the 2.1 MHz mode. The same model showed that the 2.1 MHz mode ran out of range with R and C both at +15%: at a given code the filter's cutoff lies about 3% above the ideal, so code 0 could not reach 2.1 MHz there and the error was -2.2% at that corner of the grid.

Fix: the fixed part of every bank is 0.718 C instead of 0.74 C, which moves the range to where the filter needs it, and the replica integrates onto a bank of its own (`capbank_rep`), capbank_c2 with half a unit less fixed capacitance. The search then compares the capacitance of code k less half a step with the target, which rounds to the nearest code at every code step. REFM moves to 252.2 mV, and REFL and REFH with it, so that the model's error over R and C from -15% to +15% lies within ±1.5% in both modes, with room for the 0.5% by which the transistors' cutoff lies above the model's. At 252.4 mV the transistors at ss_cold kept code 1 with VCOMP only 0.09 mV above REFM, where the model kept code 0, and the row `model_fc` read 2.04% there. The first runs on transistors then put the 760 kHz mode 0.35% higher against the replica than the 2.1 MHz mode, and its resistor segment Rb is 0.35% longer for it (1.773 Ra).

## Operating point from the wrong state

At ss_cold the 760 kHz tuning failed gmin and source stepping and ran from ngspice's transient fallback, and at tt every tuning and .ac deck needed source stepping. d_cosim gives 0 on every output at the operating point, so the tuning transient solved the core in HOLD at code 0, where the replica op-amp has no DC feedback and, in the 760 kHz mode, its virtual grounds have no DC path at all. The NOR decision latches also hold either state while both comparator outputs are low, and source stepping, gmin stepping and the fallback left them set, cleared or halfway. After LOCK, the unbiased replica's virtual grounds and outputs floated in the 760 kHz mode.

Fix: the tuning deck holds the logic outputs at their reset levels (code 12, PHR high) until 1 ns, through a digital source inside RST_N low, and every deck starts from nodesets of its mode and state. PHR clears the decision latches (NOR3 with PHRB), so they have one state in RESET and after LOCK. ENG now stays high after LOCK (`RBOFFB | !MODE`), so the idle replica keeps its second string to VCM. Every command bench fails a run whose log shows the transient fallback or an unfinished stage, and every deck bench runs `benches/start_check.py` on its own log after it. The replica's new hold switches had tipped the 760 kHz tuning at ss_hot into the fallback before these starts went in.

## Tuning transient stopped in a latch decision

With the new comparator, samples 7 and 9 of the 16 mismatch samples of `tune` stopped with "timestep too small" 1.5 and 2.3 ns after a strobe, while the latch regenerated. The transient ran with a 5 ns step limit, which let the solver step through the regeneration, and the weaker latch tail of the new comparator regenerates over 3 to 5 ns. Fix: a 1 ns step limit. The failing sample then ran to LOCK with every VCOMP within 0.05 mV of the runs that had used `reltol=1e-4` or the XSPICE trtol of 1 instead, which also passed but took longer.

## Reversal crossing that no longer reversed

The crossing at R +7.5% with C typical exists to make the coarse search reverse on the transistors. Once REFL moved to 236.2 mV with the replica's own bank, the 2.1 MHz mode's first VCOMP there was 236.33 mV, 0.13 mV inside the window, so the search stayed at coarse value 1 and the crossing ran no reversal check in either mode. The model, whose VCOMP lies about 0.3 mV lower, still reversed at that point. The `headroom` bench also still held the comparators at the first plan's references.

Fix: the crossing moves to R +10%. There the transistors measure codes 12 and 4 and then check code 8 in both modes, keep the upper coarse value and lock code 8 (`make crossings` of commit 0f76d91). The `headroom` bench uses the present references.

## Sign-off over the time aim

The filter's sign-off took 2249 s on eight cores and 12 688 s of CPU time in a run of commit 5a43e79, and `.ci/run` 2335 s in all, against CI's aim of 30 minutes. Of the runs, the 20 of `tune` took about 4 800 s, the 52 of `offset` about 4 500 s and the four of `stability` about 1 200 s, and two faults ran `stability` and `tune` again.

Cause: the tuning transient's clock was a pulse through a kit buffer into the logic's input bridge, and each of its edges cost about 19 timepoints. Everywhere else the 1 ns step limit set the step, so 2.2 µs of tuning took 3 672 timepoints (100 s of CPU time at tt). A mismatch sample of `offset` searched the comparators' common-mode shift, 24 of its 35 strobes, and one of `tune` ran the noise analysis and 0.5 µs after LOCK. Rows without mismatch use both. `stability` swept 20 points a decade from 10 kHz.

Fix: the clock is a PWL source with 0.1 ns edges straight into the bridge, and the step limit is half a clock period. Timepoints every 0.5 ns for 6 ns after each strobe carry the comparators' latches through their decision, which had stopped two mismatch samples with a 5 ns limit. A mismatch sample of `tune` skips the noise run and stops two clock periods after LOCK, and one of `offset` skips the shift searches. The offset search halves its ±4 mV span six times instead of seven, to 125 µV. `stability` sweeps 10 points a decade from 100 kHz, which moved every margin at tt by less than 0.1°. Three attempts on the tuning transient failed on the way, each timed on the tt transient of the 2.1 MHz mode.

- The step limit alone at 10 or 31 ns: 76 s against 100 s, 2 070 timepoints, most of them still at the clock edges.
- The clock from a digital source inside the logic's subcircuit: 48 s with a 5 ns limit and 45 s with breakpoints 0.5 ns ahead of each edge, but Icarus reported a time reversal whenever ngspice rejected a step that had reached a clock edge.
- A pulse source straight into the bridge, with 2 ns and then 0.1 ns edges: 55 s, but ngspice now and then dropped the breakpoint at the top of an edge, so the logic saw that edge up to 1.6 ns late. A re-tune at tt then read VCOMP 3.7 mV apart at the same code, and the model bench at ff_hot saw a 62.83 ns integration window. A PWL source keeps every corner.

In the `.ci/run` of commit fda587d the filter's sign-off took 1104 s on eight cores and 7263 s of CPU time, 57% of the CPU time of commit 5a43e79 measured in the same sitting, so the aim of half is not met yet. The tuning transient of the 2.1 MHz mode at tt now has about 2 240 timepoints and takes about 50 s. The four `stability` runs took 491 s against 1 206 s, because every `.ac` solved the operating point again from the deck's nodesets (653 Newton iterations at ff_hot, about 10 s, against 0.3 s for the sweep itself). The bench now solves it once and starts every analysis from it. `offset` took 1 913 s and `tune` 2 910 s. Every `.ac` and `.noise` deck of `tune` still solves its operating point from nodesets in about 5 s, and the 48 mismatch samples of `offset` remain, which is where the next cut lies.

With the low modes, the `.ci/run` of commit ebf325e took 2363 s, over the 30 minutes, and the filter's sign-off 2277 s and 12 855 s of CPU time: `tune_low` added about 1000 s of CPU time at the four corners, and `stability`, with the 100 kHz and 13 kHz modes beside the 2.1 MHz mode, took about 600 s a corner, three times as long, both in the rows and again in the Miller-capacitor fault, whose `stability` runs were the last to finish. Fix: `stability` runs its three modes and `tune_low` its two modes side by side, each in its own single-threaded ngspice, with the same decks and the same figures (compared line by line at tt: `stability` 161 s and `tune_low` 104 s on an idle machine). With those runs side by side, the sign-off ran more processes than cores, and in the `.ci/run` of commit 3d5604b the logic testbench, three times longer with four modes, ran past its 5-minute limit, so its limit is now 15 minutes. The spec rows of that run took 1368 s, as before, so the side-by-side modes shorten only the faults' tail.

## Low modes tuned high

With the plan's strings of 1.75 R and 13.46 R and the sections at exactly 11 times each bank, the first transistor tuning at tt put the 100 kHz mode at 101.8 kHz (+1.8%) and the 13 kHz mode at 13.29 kHz (+2.2%), and ss_cold at +2.1% and +2.9%. Both low modes lock the 760 kHz mode's code, because the replica is in the same state, but at 100 kHz and 13 kHz the op-amps' phase lag, which lowers the high modes' cutoffs against the replica, is 21 and 161 times smaller. Fix: Rb1 and Rc are lengthened so that the strings give 1.766 R and 13.67 R, which centres both modes over the four corners (100.9, 101.2, 98.9 and 99.7 kHz in the `tune_low` runs before the sections lost their series resistors).

## Idle sections on the integrator outputs

With the low-mode sections in place, INT5's differential loop margin at ff_hot fell from 68.6° to 62.9° in the 2.1 MHz mode, and to 61.9° at ss_hot in the 100 kHz mode, against the limit of 60°. With the sections left empty and the new strings kept, it was 68.5° again, and without the strings' S2 and S3 switches it stayed at 62.9°, so the sections alone cost it. An idle section's plates sit at OUT through their hold switches, so their bottom-plate capacitance, about 1.1 pF in `capsection_c1`, loads the output, and in the low modes the active section puts the same capacitance on OUT and the feedback factor near one.

Three attempts on the section, each on INT5 at ss_hot or ff_hot:

- The plates turned over, bottom plate on the switch side: 62.9° and 62.5°, no change.
- A LOW switch between OUT and the section's own node, as wide as the switches at the virtual ground, with the idle section parked at VCM: the 2.1 MHz mode rose to at least 65.4°, but the 100 kHz mode fell to 60.2° at ss_hot, and with the switch a quarter or a tenth as wide to 59.6° and 58.7°, because its resistance and the virtual ground's capacitance add a pole to the feedback.
- No series resistor in the section and its virtual-ground switches twice the bank's width per plate: 62.2° at ss_hot in the 100 kHz mode and 62.6° at ff_hot in the 2.1 MHz mode.

The last is kept, with about 2° of margin in the binding loop at the four corners. The low modes need no lead resistor, because at 100 kHz the op-amps' lag is 0.05° and the switches' resistance gives 0.03° of lead. At the crossing with slow devices at -40 °C and R and C at -15%, `make crossings` of commit 922647b found 57.5° in the 100 kHz mode and 58.5° in the 2.1 MHz mode, where the circuit without sections had 65.7°, so the margin is listed open in `signoff/pending` (`int5_margin_crossing`). The same plates raised the 2.1 MHz ripple at ss_cold from 0.64 to 0.74 dB, within the 1 dB row but over the stretch row of 0.7 dB, because the banks' lead resistors were not re-centred for them. Scaling the filter op-amps' bias down by LOW, which lowers the gain-bandwidth faster than the second stage's pole, and an OUT-side switch wide enough to add no pole are the next attempts.

## Input noise of the 13 kHz mode

The 13 kHz mode's input noise, averaged from 1 kHz to the cutoff, is 226 nV/√Hz at ss_hot against the project's row of 205, and 193 nV/√Hz at tt. The per-device noise at ss_hot gives 55% of the power to the strings' thermal noise, mostly the 10.7 R segments, and 45% to the op-amps, four fifths of that in the 340/0.5 µm input pair's flicker noise, whose corner lies near 360 kHz. Three attempts on the pair, each with the schematic op-amp in the filter:

- Length 1 µm, twice the area: 203 nV/√Hz at ss_hot, but the 2.1 MHz ripple rose to 1.06 dB at tt.
- Width 680 µm with the VBL sense devices doubled: 196 nV/√Hz at ss_hot and the 2.1 MHz mode unchanged at tt (ripple 0.54 dB, noise 42.4 nV/√Hz), but INT5's margin fell to 51.3° at ff_hot. Drawn and extracted, the op-amp's own row `opamp_drawn_dm_pm` read 57.0° at ff_hot and 58.6° at ss_hot, because the pair's transconductance rose 13% and its gate and drain capacitance doubled.
- The same pair with twice the Miller capacitance: the 2.1 MHz ripple rose to 2.04 dB at tt. With the Miller capacitance kept and nulling resistors of 6.5 µm instead of 4.5 µm, INT5 reached only 59.1° at ff_hot, and with 9 µm INT2 fell to 53.6°.

The row stays open in `signoff/pending`. A separate low-mode input pair of about 2000 µm², switched to the virtual grounds by LOW with its own loads, as the plan sketches, is the next step, with the op-amp's new layout.
