Design review
=============

The plan was reviewed twice before design work. Each finding below was shown with a concrete failing case. The table gives the fix and the test or run that covers it, and whether that test has run on the design as it now stands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 24 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - Op-amp excess phase at an 80 MHz unity-gain frequency lifts the highest pole pair, giving 2.1 to 2.5 dB of ripple at ss_hot.
     - fatal
     - A series phase-lead resistance with every integrating capacitor and bank unit (time constant 1/(2π·100 MHz)), and a constant-gm bias that holds the unity-gain frequency at 80 to 160 MHz.
     - Ripple rows ``ripple_2m1`` and ``ripple_760k`` at every corner.
     - run, met at every corner (0.52 to 0.64 dB)
   * - Off bank units tied to VCM load INT3 with 15.5 pF per side at ss_cold (code 0), so its phase margin falls to about 40°.
     - fatal
     - An off unit's switched plate is tied to its own op-amp output.
     - ``stability`` at codes 0 and 31 for every integrator, and ``idd_2m1``.
     - run, met at every corner (worst 69.9° differential, 49.6° CMFB); ``idd_2m1`` met at tt (4.45 mA)
   * - The RefL to RefH window is narrower than one coarse step, so with R at +7.5% the coarse search reverses between codes 4 and 12 and either value misses the target by more than 4%.
     - fatal
     - A reversal is settled by one measurement at the lowest code of the upper coarse value against RefM.
     - ``tune_ctrl``; the logic bench's sweep of the whole R and C range (not built yet); a transistor run at R +7.5% outside CI.
     - logic in place; sweep and crossing run pending
   * - RefM at the target makes the fine search truncate, so the cutoff is up to 2.9% high near code 0.
     - serious
     - RefM is set 1.44% below the target, so the search rounds to the nearest code.
     - The cutoff rows; the logic bench's check of each final code against the nearest code (not built yet).
     - cutoff rows run, met at every corner; sweep pending
   * - Replica op-amp offset enters VCOMP with a gain of 1.63 when the capacitors are simply shorted in reset.
     - serious
     - The replica is auto-zeroed in reset and the op-amp offset is held small by sizing.
     - The mismatch rows ``fc_2m1_mismatch`` and ``fc_760k_mismatch``.
     - run; ``fc_2m1_mismatch`` misses in 1 of 16 samples, listed pending
   * - The replica's single virtual-ground resistor stretches its time constant less than the filter's, so the cutoff lands 1.2 to 1.8% high.
     - serious
     - The phase-lead resistance removes most of the error, and a second string to VCM gives the replica INT2's virtual-ground conductance.
     - The cutoff rows of both modes at every corner.
     - run, met at every corner in both modes
   * - INT2 peaks at 2.3 times the input near the band edge, so a 0.4 V peak differential input needs 0.46 V of swing per side.
     - serious
     - The nodes stay unscaled for noise, and the largest input is stated as 0.17 V peak differential.
     - A run outside CI of every integrator's peak swing at the largest input (not run yet).
     - pending
   * - Within 0.9 mA, about 110 µA per side left for the input pair gives 11 to 14 nV/√Hz of op-amp noise and 59 to 65 nV/√Hz for the filter.
     - fatal
     - With the off units tied to the outputs the second stage needs less, so the first stage gets at least 150 µA per side and inputs of at least 160 µm².
     - ``noise_2m1`` at every corner.
     - schematic figure printed (at most 53.0 nV/√Hz at ss_hot); extracted row pending
   * - Twenty runs of ``tune`` at 3 minutes each take 30 minutes of CI on two cores.
     - serious
     - A settled start, reset released at once and a stop 0.5 µs after LOCK. The 0.5 ns step limit of the plan was too slow, so the transient runs with a 5 ns limit and the XSPICE trtol at 7, which moved VCOMP by less than 0.1 mV.
     - ``tune_seconds``, printed by every run of ``tune``.
     - run; 69 to 93 s at tt and up to 125 s at ss_cold, listed pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 24 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - RST_N released as VDD becomes valid: the logic measures the replica after 16 cycles (1 µs) while start-up may take up to 10 µs, and a short re-tune pulse gives the replica bias 1 µs to restart, so a wrong code can lock.
     - serious
     - RST_N must stay low for at least 10 µs after VDD is valid and at every re-tune. The logic holds the replica bias on while RST_N is low.
     - The pin rule in the user guide; ``startup`` for the settling time; a transistor re-tune from LOCK.
     - ``startup`` run at every corner (settle_us at most 0.78 µs); one transistor re-tune at tt, outside CI, with RST_N low for 1 µs from 0.5 µs after LOCK, locked the same code 11 with every VCOMP within 0.05 mV
   * - In the 760 kHz mode the filter's virtual-ground conductance is 2.763 times lower than the replica's, so the finite-bandwidth term that tuning removes is too large and the cutoff lands 1.3 to 2.6% high.
     - serious
     - The replica's second string to VCM is switched off when MODE is 1 (ENG is the inverse of MODE), and each mode is tuned on its own, in ``tune`` as well.
     - ``fc_760k`` at every corner.
     - run, met at all four corners
   * - Trimming RefM alone, with RefL and RefH kept, moves the coarse window against the target, so the coarse search can stop one value early and the fine bits cannot reach the code.
     - serious
     - The tracking error is trimmed on VREFP - VREFN, which scales VCOMP against the whole window. The references REFL, REFM and REFH stay as planned.
     - The cutoff rows of both modes; the logic bench's sweep with the trimmed reference (not built yet).
     - cutoff rows run; sweep pending
   * - After auto-zero the replica offset still drives both the input string and the second string to VCM, and the second string stays on for half a period in HOLD, so the offset enters VCOMP with a gain of 1.58 instead of 0.63.
     - serious
     - The gain of 1.58 is carried in the cutoff budget, and the replica op-amp's offset must have σ of at most 0.5 mV.
     - The mismatch rows ``fc_2m1_mismatch`` and ``fc_760k_mismatch``.
     - run; the 2.1 MHz row misses in 1 of 16 samples through comparator offset, listed pending
   * - The noise row is specified on the extracted op-amp, but ``tune`` would judge it on the schematic and could pass with no layout.
     - serious
     - ``tune`` prints the schematic figure apart, as ``noise_2m1_schematic_nv``, and ``noise_2m1`` stays pending until the op-amp is drawn and extracted.
     - ``noise_2m1`` with the extracted op-amp (not built yet).
     - pending
   * - In RESET the replica op-amp is in unity gain and drives the whole connected bank (7.3 to 13.8 pF per side) through its series resistance, a loop that no integrator check covers.
     - serious
     - The replica in RESET at codes 0 and 31 is part of ``stability``, for both the differential and the CMFB loop.
     - ``opamp_dm_pm`` and ``opamp_cm_pm`` at every corner.
     - run, met at every corner (worst CMFB margin 49.6° in the replica at ff_hot)
