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
