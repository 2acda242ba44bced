Design review
=============

The plan was reviewed twice before design work, the first whole circuit once more, and the plan of the low modes once before they were built. Each finding below was shown with a concrete failing case. The table gives the fix and the test or run that covers it, and whether that test has run on the design as it now stands. Unless a row says otherwise, the runs are those of the results table in the README: ``signoff run signoff/puktune.toml`` with the extracted op-amp in all six places and every other cell as a schematic.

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
     - run, met at every corner (worst 68.6° differential, 53.3° CMFB, both at ff_hot); ``idd_2m1`` met at tt (4.64 mA)
   * - The RefL to RefH window is narrower than one coarse step, so with R at +7.5% the coarse search reverses between codes 4 and 12 and either value misses the target by more than 4%.
     - fatal
     - A reversal is settled by one measurement at the lowest code of the upper coarse value against RefM.
     - ``tune_ctrl``; the row ``logic_bench``, whose testbench sweeps a 31 by 31 grid of R and C from -15% to +15% in both modes through the model's replica; a transistor run at R +10% outside CI.
     - the logic testbench found no miss over the grid, with LOCK after at most 37 cycles; the crossing run at tt with R at +10% (``make crossings`` of commit 0f76d91) reversed in both modes, kept the upper coarse value at the check, locked code 8 at 2.083 MHz and 766.4 kHz, and met every row
   * - RefM at the target makes the fine search truncate, so the cutoff is up to 2.9% high near code 0.
     - serious
     - RefM is set 1.44% below the target, so the search rounds to the nearest code.
     - The cutoff rows; the row ``logic_bench``, which checks each final code against the code that a comparison of every code against RefM keeps, and against the code whose modelled cutoff is nearest the nominal; ``make sweep`` on the model.
     - cutoff rows run, met at every corner; the logic testbench found every final code equal to the code that REFM keeps, and listed it one code above the nearest at 78 of 961 grid points in the 2.1 MHz mode and 169 in the 760 kHz mode (never below); ``make sweep`` put the tuned cutoff within -1.39% and -1.49% of nominal over the whole grid
   * - Replica op-amp offset enters VCOMP with a gain of 1.63 when the capacitors are simply shorted in reset.
     - serious
     - The replica is auto-zeroed in reset and the op-amp offset is held small by sizing.
     - The mismatch rows ``fc_2m1_mismatch`` and ``fc_760k_mismatch``, the project's row ``replica_offset``, and the model's offset term in ``make sweep``.
     - run, met: 16 samples at tt span 2.089 to 2.137 MHz and 751.7 to 769.2 kHz; replica op-amp offset 0.392 mV σ; the sweep's offset draws are in the datasheet
   * - The replica's single virtual-ground resistor stretches its time constant less than the filter's, so the cutoff lands 1.2 to 1.8% high.
     - serious
     - The phase-lead resistance removes most of the error, and a second string to VCM gives the replica INT2's virtual-ground conductance.
     - The cutoff rows of both modes at every corner.
     - run, met at every corner in both modes
   * - INT2 peaks at 2.3 times the input near the band edge, so a 0.4 V peak differential input needs 0.46 V of swing per side.
     - serious
     - The nodes stay unscaled for noise, and the largest input is stated as 0.17 V peak differential.
     - ``make swing``, outside CI, at tt and ss_cold in both modes.
     - run; INT2 reaches at most 390 mV peak differential at the band edge, THD below -90 dB (``make swing`` of commit d297728)
   * - Within 0.9 mA, about 110 µA per side left for the input pair gives 11 to 14 nV/√Hz of op-amp noise and 59 to 65 nV/√Hz for the filter.
     - fatal
     - With the off units tied to the outputs the second stage needs less, so the first stage gets at least 150 µA per side and inputs of at least 160 µm².
     - ``noise_2m1`` at every corner, on the extracted op-amp.
     - run, met at every corner (at most 51.6 nV/√Hz at ss_hot)
   * - Twenty runs of ``tune`` at 3 minutes each take 30 minutes of CI on two cores.
     - serious
     - A settled start, reset released at once and a stop 0.5 µs after LOCK. The 0.5 ns step limit of the plan was too slow, so the transient runs with a 5 ns limit and the XSPICE trtol at 7, which moved VCOMP by less than 0.1 mV.
     - ``tune_seconds``, printed by every run of ``tune``.
     - run; with the extracted op-amp, KLU in the transients and in the .ac and a 1 ns step limit in the tuning transient, 198 to 283 s over the four corners while CI ran them side by side, and the whole ``.ci/run`` in 2165 s on eight cores; the plan's 1.5 minutes is missed, listed pending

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
     - ``startup`` run at every corner (settle_us at most 1.63 µs); ``make retune`` of commit d157dbd at tt, with RST_N low for 1 µs from well after LOCK, locked the same code 12 in the same 28 cycles, with every VCOMP within 0.03 mV of the first search; the logic testbench's re-tune and reset-in-search cases
   * - In the 760 kHz mode the filter's virtual-ground conductance is 2.763 times lower than the replica's, so the finite-bandwidth term that tuning removes is too large and the cutoff lands 1.3 to 2.6% high.
     - serious
     - The replica's second string to VCM is switched off when MODE is 1 (ENG is the inverse of MODE), and each mode is tuned on its own, in ``tune`` as well.
     - ``fc_760k`` at every corner.
     - run, met at all four corners (754.9 to 773.0 kHz, -0.67% to +1.71% of nominal)
   * - Trimming RefM alone, with RefL and RefH kept, moves the coarse window against the target, so the coarse search can stop one value early and the fine bits cannot reach the code.
     - serious
     - The tracking error is trimmed on VREFP - VREFN, which scales VCOMP against the whole window. The references REFL, REFM and REFH stay as planned.
     - The cutoff rows of both modes; the row ``logic_bench``, whose model replica integrates the trimmed reference.
     - cutoff rows run, met; the logic testbench met over the whole grid in both modes
   * - After auto-zero the replica offset still drives both the input string and the second string to VCM, and the second string stays on for half a period in HOLD, so the offset enters VCOMP with a gain of 1.58 instead of 0.63.
     - serious
     - The gain of 1.58 is carried in the cutoff budget, and the replica op-amp's offset must have σ of at most 0.5 mV.
     - The mismatch rows ``fc_2m1_mismatch`` and ``fc_760k_mismatch``, the ``offset`` bench's row ``replica_offset``, and the model, whose replica gives the gain of 1.58 in the 2.1 MHz mode and 0.63 in the 760 kHz mode (a test with a known answer).
     - run, met; replica op-amp offset 0.392 mV σ over 16 samples at tt
   * - The noise row is specified on the extracted op-amp, but ``tune`` would judge it on the schematic and could pass with no layout.
     - serious
     - ``noise_2m1`` stayed pending until the op-amp was drawn. Now the op-amp's layout key in the configuration puts its extraction into every bench, and ``tune`` prints ``noise_2m1_nv`` from it.
     - ``noise_2m1`` with the extracted op-amp.
     - run, met at every corner (41.7 to 51.6 nV/√Hz)
   * - In RESET the replica op-amp is in unity gain and drives the whole connected bank (7.3 to 13.8 pF per side) through its series resistance, a loop that no integrator check covers.
     - serious
     - The replica in RESET at codes 0 and 31 is part of ``stability``, for both the differential and the CMFB loop.
     - ``opamp_dm_pm`` and ``opamp_cm_pm`` at every corner.
     - run, met at every corner (worst CMFB margin 53.3° at ff_hot)

Review of the first circuit
---------------------------

These findings were read from the tt tuning transient of the first circuit and from its first whole ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 24 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - At the last fine step at tt, the strobe's kick pulls VCOMP from 248.85 to 243.5 mV for about 5 ns while the latches resolve 4.8 ns after STRB. With a comparator offset σ of about 6 mV, 16 samples lock codes 9 to 14, and one misses the 2.1 MHz limit.
     - fatal
     - ``cmp`` gained a static preamplifier: two PMOS pairs with their own tails, each near balance at the threshold, and a gain stage ahead of the latch.
     - The ``offset`` bench's row ``cmp_offset`` (16 samples, σ at most 1 mV) and its printed kick; ``fc_2m1_mismatch`` and ``fc_760k_mismatch``.
     - run, met: 0.545 mV σ at tt with this preamplifier, and 0.51 mV σ with the tracking one of the third review; both mismatch rows met at 16 samples
   * - The replica op-amp's own offset, which the cutoff budget holds to σ ≤ 0.5 mV with a gain of 1.58, had never been measured.
     - serious
     - The ``offset`` bench reads the replica output at the end of RESET, in unity gain. The op-amp's first-stage loads were split into a fixed 6:1 mirror and a CMFB share, and its layout draws the pair and loads in common centroid.
     - The ``offset`` bench's row ``replica_offset`` (16 samples, σ at most 0.5 mV).
     - run, met: 0.392 mV σ with the extracted op-amp and the common-mode trim loop of the third review
   * - Every xschem leaf cell was a grid of devices joined by net labels, with no wires, so no schematic showed its topology.
     - minor
     - ``opamp`` and ``cmp`` are drawn again with wires, signal flow from left to right and supplies at top and bottom. Labels remain for supplies, bias lines and long runs.
     - The netlists that every bench simulates; the op-amp's LVS against its layout.
     - the redrawn ``opamp`` netlists to the same 40 devices and nets as before the redraw, and LVS matches
   * - The crossings and the peak swing at the largest input had not been run.
     - serious
     - ``make crossings`` and ``make swing`` run outside CI and write the record "Crossings and peak swing" with their commit.
     - Both targets.
     - run on the extracted op-amp (``make crossings`` of commit 0f76d91); every row met at every crossing, except the supply current at ff, 85 °C and 1.08 V (6.34 mA), which the specification limits at tt only
   * - ``startup.sp`` read device currents by instance name, and ``stability.sp`` injected at inner op-amp nets; both names change or vanish in an extracted netlist.
     - serious
     - ``startup`` reads the bias currents at the mirror devices of the ``bias`` cell, a schematic cell, and ``stability`` injects at DP, DN, QP and QN, which the layout labels in the op-amp's top cell.
     - ``startup`` and ``stability`` with the extracted op-amp.
     - run at every corner and at the four crossings


Third review
------------

These findings were read from the netlists, the layout script, the benches and the tuning waveforms at three corners, from a sweep of the comparator at three corners, and from tuning runs at R, C, supply and temperature points inside the specification's ranges but off the four corners.

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 24 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - At ff_hot the comparator's low input pair has 27 mV across it, so the preamplifier's gain falls from 25 to 3.2, a signal common mode 12 mV below VCM moves the threshold by 5.3 mV, and the REFM comparator decides low with VCOMP 3 to 6 mV above REFM. The 760 kHz mode keeps code 26 and lands at 794.3 kHz against 798 kHz.
     - serious
     - The comparator's tail current is set by a transistor's source-gate voltage across an rppd resistor, so the load drop follows the input pairs' VSG. Every input device keeps at least 176 mV, and the preamplifier's gain is 13 to 62 over ss and ff at -40 and 85 °C and 1.08 and 1.32 V.
     - The project's row ``cmp_cm_shift`` (threshold shift for VCM ± 20 mV at most 1 mV, every corner); the bench ``headroom`` outside CI; the cutoff rows.
     - run, met: at most 0.625 mV (ss_cold); the 760 kHz mode at ff_hot now locks code 30 at 754.9 kHz
   * - The comparator's offset is measured at tt alone, with both inputs at VCM. With a preamplifier gain of 3.2 at ff_hot the latch's offset is hardly divided, and the estimate there is 1.2 mV σ or more.
     - serious
     - The new preamplifier, wider latch regeneration devices and a weak latch tail. The ``offset`` bench runs the replica and the comparators alone and measures the comparators at the replica's own HOLD common mode at that corner.
     - The row ``cmp_offset`` (at most 1 mV σ over 16 samples) at tt, ss_cold and ff_hot.
     - run, met: 0.43 to 0.73 mV σ, worst at ff_hot
   * - The replica's input switches bring the charge of their reference side into the window, 100 fC at tt and 66.5 fC at ff_hot, about 1.4% of cutoff between them, and the trim of VREFP - VREFN to 381 mV cancels it at tt alone.
     - serious
     - Two small nMOS switches hold the reference side at VCM while the input switches are open, driven break-before-make from PHI, and VREFP - VREFN is back to 400 mV. The model bench measures what remains (window_charge_fc), and the model carries it.
     - The cutoff rows in both modes; the model bench's window charge at every corner; ``model_fc``.
     - run: -0.4 fC at tt, 2.0 fC at ss_cold; at ff_hot -40 fC, which is the reference string's voltage coefficient and not charge
   * - The CMFB controls 6.5 IB of each side's 15.5 IB load, so the replica's output common mode in HOLD is 356.1 mV at ss_cold and 334.8 mV at ff_hot.
     - serious
     - A slow loop integrates the common-mode error onto the CMFB pair's reference gate. The drawn op-amp follows the schematic and signs off again.
     - The project's row ``output_cm`` (every integrator at codes 0 and 31 and the replica in HOLD within 5 mV of VCM, every corner); ``signoff run signoff/opamp.toml``.
     - run, met: at most 1.09 mV (ss_cold); the op-amp signs off with 38 815 µm²
   * - The search truncates more often than it rounds: the final code is one below the code with the nearest cutoff at 285 of 961 grid points in the 2.1 MHz mode and 356 in the 760 kHz mode, the error over the grid runs from -2.2% to +2.3%, and the logic testbench's nearest-code check allows one code either way.
     - serious
     - The replica integrates onto its own bank, capbank_c2 less half a unit (``capbank_rep``), so the search against REFM rounds at every code step. The banks' fixed part is 0.718 C, which moves the range to where the filter needs it, REFM is 252.2 mV with REFL and REFH moved with it, and the 760 kHz segment is 0.35% longer. The logic testbench's nearest-code check is exact, and a miss is listed without failing.
     - ``make sweep`` on the model; the row ``logic_bench`` with its exact check against the code that REFM keeps and its listed nearest-code misses; the cutoff rows at the corners and ``make crossings``.
     - run; see the datasheet's sweep table and the record "Crossings and peak swing"
   * - At ss_cold the 760 kHz tuning starts from ngspice's transient fallback, and at -40 °C with R and C at two other points the 760 kHz tuning finds no operating point.
     - serious
     - The tuning deck holds the logic at its reset levels at the operating point, every deck starts from nodesets of its mode and state, PHR clears the decision latches, and the idle replica keeps its second string after LOCK. Every bench fails a run that needed the fallback.
     - ``benches/start_check.py`` after every deck bench and the log check of every command bench; ``make opgrid`` outside CI.
     - run; the grid is in the record "Crossings and peak swing"
   * - The assembly has no wire loads on the nets between cells, and the op-amp's extraction has no well-to-substrate junction, so about 150 to 200 fF is missing on the input pair's tail.
     - minor
     - Wire loads on every net between cells, from a floorplan estimate written beside them in ``spice/``. Each n-well of the op-amp gets its junction capacitance from the drawn area and perimeter and the kit's junction figures.
     - Every transistor bench.
     - run: 93 fF on the tail, 40 fF on the CMFB tail and 170 fF on VDD

Fourth review
-------------

These findings were read from the logs and run folders of a ``.ci/run`` of the centred circuit, from the model bench at the four corners and from the logic testbench's inputs.

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 24 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - The filter's sign-off takes 2249 s on eight cores and 12 688 s of CPU time (commit 5a43e79), and CI as a whole 2335 s, over its aim of 30 minutes before the low modes and the drawn cells add their runs. Each clock edge of the tuning transient costs about 19 timepoints, a 1 ns step limit sets the step everywhere else, mismatch samples run searches and analyses that only nominal rows use, and ``stability`` sweeps 20 points a decade from 10 kHz.
     - serious
     - The clock is a PWL source with 0.1 ns edges straight into the logic's input bridge, the step limit is half a clock period with timepoints every 0.5 ns for 6 ns after each strobe, a mismatch sample of ``tune`` skips the noise run and stops two periods after LOCK, one of ``offset`` skips the common-mode shift searches, and ``stability`` solves its operating point once, starts every ``.ac`` from it and sweeps 10 points a decade from 100 kHz (every margin within 0.1° of the finer sweep at tt).
     - The CI line of the README, with the time of both trees; ``make retune``, whose second search repeats the first.
     - run, not met: 1104 s and 7263 s of CPU time in the ``.ci/run`` of commit fda587d, 57% of the CPU time (``signoff_time`` in ``signoff/pending``)
   * - The model's passband ripple is 0.77 dB at tt against the transistors' 0.53 dB at the same code, because its op-amp is a single pole measured into a fixed 9.87 pF.
     - serious
     - The model bench tunes the transistors first, measures the op-amp in INT2's own bank at that code, and fits DC gain, gain-bandwidth, second pole and zero. The capacitance at each virtual ground comes from a block run of its own.
     - The project's row ``model_ripple`` (at most 0.1 dB, every corner), and the model bench's cutoff at the same code.
     - run, met: 0.028 to 0.040 dB; the cutoff at the same code within 0.50%
   * - At ss_cold the model keeps code 0 and the transistors code 1, and no figure shows how far the model's VCOMP lies from the transistors'.
     - serious
     - The model bench compares the model's VCOMP with the transistors' at the strobe of the final code in the whole-circuit tuning transient.
     - The project's row ``model_vcomp`` (at most 1 mV, every corner).
     - run, met: 0.14 to 0.45 mV; ``model_fc`` still reads 2.84% at ss_cold, where the transistors' VCOMP lies 0.04 mV above the threshold
   * - The logic testbench runs on a committed parameter file, so a change to a bank or the op-amp would leave it judging the logic against an old replica. The fault said to move a figure of the model fails a transistor row alone.
     - serious
     - The model bench prints the largest difference between its fresh tt parameters and the committed file, and a goal bounds it at 0.5%. A second fault applies the same patch of ``capbank_c2`` and fails the goal on the model's tuned cutoff at tt.
     - Goals ``spec.parameters_drift`` and ``spec.model_fc_tt``; faults ``c2_fixed_size`` and ``c2_fixed_size_model``.
     - run: drift 0.000%, model cutoff 2.093 MHz at tt; both faults caught. signoff takes no goal as a fault's target, so the row ``model_fc_tt`` holds the same bounds (``signoff/pending``)
   * - The logic testbench's MODE case checks only that the code holds, because ``tune_ctrl`` has no MODE input, and no transistor run changes MODE and re-tunes.
     - minor
     - The case is named for what it checks (``code_holds_until_retune``), and ``make retune`` also steps MODE from the 2.1 MHz to the 760 kHz mode inside a reset and compares the search with a 760 kHz tuning from power-up.
     - ``make retune`` outside CI.
     - run: ``make retune`` of commit 8f84681, VCOMP within 0.001 mV of the first search and 0.004 mV of the 760 kHz tuning from power-up
   * - ``output_cm`` runs without mismatch, so the spread of the output common mode is not known.
     - minor
     - ``make cm_mismatch`` runs the common-mode deck with 16 mismatch samples at tt.
     - ``make cm_mismatch`` outside CI; the datasheet gives the spread.
     - run: ``make cm_mismatch`` of commit 8f84681, at most 4.77 mV, σ 0.71 to 1.29 mV for each op-amp

Review of the low-mode plan
---------------------------

The plan's section on the 100 kHz and 13 kHz modes was reviewed once before they were built, from the plan and the built cells with single-device kit runs. The first five rows are that review's failing cases. The rest were found while the low modes were built, from the ``tune_low`` and ``stability`` runs and from per-device noise at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 24 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - The low modes tune in a replica state whose common-mode error already puts the 760 kHz mode at +4.5% at ff_hot, and with the plan's terms and the model's offset shift the 13 kHz mode reaches about +6.8% there.
     - serious
     - The replica's common-mode error and the comparators' threshold shift were removed first (third review). The low modes lock the 760 kHz mode's code, and their strings are centred over the corners on the transistors (design failure log, "Low modes tuned high"). ``make sweep`` covers both low modes on the model.
     - The project's rows ``fc_100k`` and ``fc_13k`` (within 5%, every corner); ``make sweep``.
     - run, met: 100 kHz mode -0.99% to +1.52%, 13 kHz mode -1.28% to +1.39% at the four corners; ``make sweep`` of commit 922647b within +1.51% and -1.71% over the grid and 2.41% over the offset draws
   * - With S2 and S3 on in the 2.1 MHz mode and the idle sections' switches on every virtual ground, the ripple at ss_cold rises towards 1 dB and INT5's phase margin at ff_hot falls towards 55°.
     - serious
     - Exactly one string switch conducts in each mode but the 13 kHz mode, where none does (``tune_ctrl`` decodes MODE[1:0]). The sections' switches are as small as the low modes allow, and every row of both existing modes runs with the sections in place.
     - The logic testbench's decode checks in all four modes; every row of ``tune`` and ``stability``.
     - run, met: every row of both high modes at the four corners; the 2.1 MHz ripple rose to 0.74 dB at ss_cold, and the stretch row of 0.7 dB is missed there (``signoff/pending``)
   * - An idle 2000 µm² low-mode input pair on the virtual grounds would add 18 pF to INT2's node in the high modes, and its loads, left at today's size, hold its flicker corner at 50 to 80 kHz.
     - serious
     - No low-mode pair is built, and the higher noise is stated: the 13 kHz noise row is open (design failure log, "Input noise of the 13 kHz mode").
     - The project's row ``noise_13k``.
     - run, not met: 13 kHz noise 225.9 nV/√Hz at ss_hot and 206.1 at ff_hot against 205 (``signoff/pending``)
   * - Scaling the one constant-gm cell by LOW also scales the replica's op-amp, so its charge loss rises from 2.0 to 9.2% at ss_cold and the low modes land about 7% high.
     - serious
     - No bias is scaled by LOW. IBR and IBC, and every filter op-amp's bias, keep their value in every mode.
     - ``tune_low`` prints the largest VCOMP difference between its two tunings at the same code (``vcomp_mode_difference_mv``).
     - run, met: 0.0000 mV at every corner; the supply current after LOCK is the same 4.64 mA at tt in every mode
   * - An extra section inside ``capbank_c2`` would also switch into the replica, whose VCOMP then stays below REFL at every code, so the search ends at code 0 and the cutoff lands +29% high.
     - serious
     - Each section is a cell of its own (``capsection_c1``, ``capsection_c2`` and ``capsection_c3``) beside its filter bank, and the replica has none.
     - ``tune_low``, whose codes equal those of the 760 kHz mode in ``tune``.
     - run, met: codes 12, 1, 30 and 13 at the four corners in both low modes, as in the 760 kHz mode
   * - The idle sections' bottom-plate capacitance on every output cost INT5 about 6° of differential margin in the high modes, and the active sections hold it near 62° in the low modes.
     - serious
     - Three attempts on the section (design failure log, "Idle sections on the integrator outputs"); the kept one drops the section's series resistors and doubles its switches at the virtual ground.
     - The specification's row ``opamp_dm_pm``, which ``stability`` now judges in the 2.1 MHz mode and both low modes at codes 0 and 31.
     - run, met at the four corners: 62.2° at ss_hot in the 100 kHz mode; missed at the crossing of slow devices at -40 °C with R and C at -15% (57.5°), listed as ``int5_margin_crossing``
   * - The 13 kHz mode's input noise is 226 nV/√Hz at ss_hot against 205, 55% of it the strings' thermal noise and most of the rest the op-amps' input-pair flicker noise.
     - serious
     - Three attempts on the input pair failed on the 2.1 MHz ripple or INT5's margin (design failure log, "Input noise of the 13 kHz mode"). A switched low-mode pair with the op-amp's new layout is the next step.
     - The project's row ``noise_13k``, open in ``signoff/pending``.
     - run, not met: 225.9 nV/√Hz at ss_hot and 206.1 at ff_hot; 221 nV/√Hz at the crossing with R and C at +15% at ff_hot

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 24 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - Start-up settling named no supply ramp, THD no tones, and the CMFB margin no break point.
     - minor
     - Each statement names its conditions.
     - README and datasheet.
     - documents only
