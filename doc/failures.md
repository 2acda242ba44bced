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

## Stability bench slow and broken

The first `stability` deck ran 10.6 minutes at tt and then aborted. Vectors of earlier plots were named with a syntax that ngspice does not take, the replica was selected by a numeric compare of a string, and every `ac` fell back to source stepping for its operating point.

Fix: the deck was rewritten around two copies of `puktune_core` (codes 0 and 31) with Middlebrook double injection at each op-amp's probe resistor. Every signal node has a nodeset at VCM, the op-amp internals have corner-neutral nodesets and the decision latches start at their static levels. The operating point now converges directly at every corner, and a corner takes 67 to 87 s.

## Operating point left the decision latches metastable

With the signal nodes starting at 0 V, Newton iteration found no solution at ss_cold, and gmin stepping left the NOR latches of the decisions halfway. The nodesets above cured it. A 0.1 Ω supply resistance in the stability deck also made the operating point take about 500 iterations, so that deck uses a plain supply source.

## First stage under its current budget

The op-amp's first stage drew 149.7 µA per side at tt against the budget of at least 150 µA. The bias resistor was shortened from 28 to 27.6 µm (152 µA per side, 878 µA per op-amp), and the Miller capacitors were enlarged from 46 to 46.8 µm square to take back the rise in unity-gain frequency.

## Unity-gain frequency outside its window (open)

The plan holds every op-amp's unity-gain frequency in its loop to 80 to 160 MHz. INT5, with its 2 pF pin load, reaches unity gain at 67 MHz at ss_cold, and the gain-bandwidth at 2 MHz is 165 to 167 MHz at ff_hot. The corner spread of about 1.9 and the spread between integrators together exceed the window of 2. The ripple rows, which this window protects, are met at every corner (0.55 to 0.62 dB), so the window is kept as an open budget item rather than chased.

## Tuned cutoff spread by comparator offset (open)

With the kit's mismatch models, 16 samples of `tune` at tt locked codes 9 to 14 in the 2.1 MHz mode, and sample 2 gave 1.959 MHz, outside the limit (run `signoff run`, schematic). The filter's own mismatch moves the cutoff by less than 0.1%, so the spread is in the tuning.

Cause: the comparator's input-referred offset, measured alone at 8 seeds with a slow input ramp, was 6.1, 9.1, -9.5, -6.5, -0.7, 1.3, 3.2 and -1.7 mV (σ about 6 mV) against the budget of 1 mV. The four input devices share one tail, so most of the current is likely carried by the two with the lower gates, and the latch decides after little pre-amplification. Larger input devices (32/4 µm) stopped the cell from deciding at all within the strobe.

Fix: not found yet. This is the first recorded attempt. The comparator needs more gain ahead of the latch, or a front end that holds the inputs during the strobe, with its kick still cancelled.
