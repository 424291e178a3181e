Design review
=============

The plan was reviewed against the specification before design work, and again by a second reading of the plan. The first schematic loop was then reviewed by reading its netlists and running patched copies of its benches at every corner. Later reviews read the oscillator's landing, the revised plan, and the loop and oscillator on commit d5f7d02. The table keeps one row for each finding: the case that fails, its severity, what was done about it, and the test, run or pending item that covers it now.

Figures are schematic unless a row says model, and each names its run. "The CI run on 6bc0b4f" and "the CI run on 25cbcfa" are the clean-clone CI runs on those commits (the oscillator is the same in both), in which ``signoff run`` judged the loop, qvco and mmd benches at tt, ss and ff. A part that is not built or a row that is not met stands in the pending list under the key that the row gives.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The crossover was taken as Icp R1 Kvco / N. With the detector gain Icp / 2 pi the first plan's values (100 uA, 3.6 kohm, 140 pF, 7 pF, 105 MHz/V, N 24) cross over at 0.33 MHz with 42 degrees, so the bandwidth and margin rows fail everywhere.
     - serious
     - Loop recomputed with the detector gain Icp / 2 pi for a crossover near 0.9 MHz. The filter is now 4.7 kohm, 200 pF, 4.5 pF, 5 kohm and 1.0 pF, sized with the oscillator's load on vtune (rows 21 and 39).
     - ``test_first_plan`` in ``tests/test_loop.py`` (0.33 MHz and 42 degrees for the old values). ``make budget`` prints crossover and margin from an AC run of the loop filter at the corner. The model bench is not built (pending: bitquadsynth:spec:bandwidth, bitquadsynth:spec:phase_margin).
   * - 2
     - The bandwidth row is closed-loop, but the plan printed the open-loop crossover. A 1.5 MHz crossover has its -3 dB point at 2.4 to 2.9 MHz.
     - serious
     - bandwidth_mhz is the -3 dB point of the reference-to-output phase transfer. The crossover is set near 0.9 MHz.
     - ``test_second_order_bandwidth_differs_from_crossover`` in ``tests/test_loop.py``. The model bench at both ends of N and of the window is not built (pending: bitquadsynth:spec:bandwidth).
   * - 3
     - Eight bands of 57 to 63 MHz cannot span 470 MHz with 25 % overlap.
     - serious
     - Kvco raised so every band is at least 75 MHz wide at ss, and the bank step sized from the measured shifts (row 18).
     - band_low, band_high and band_overlap in ``signoff run`` (qvco bench, estimated wire loads), met at tt, ss and ff in the CI run on 6bc0b4f with band_low 2.781 to 2.841 GHz, band_high 3.155 to 3.190 GHz and band_overlap 57.1 % or more. The specification reads these rows on the extracted core (pending: band-rows-extracted), and the crossings are not run (pending: crossings).
   * - 4
     - A SAR band search can end one step plus one count from the target, vtune rails, and a count-based lock detector still reads lock.
     - serious
     - Nearest-band recount, phase-based lock detect with the vtune window check, one band step then fail.
     - Logic bench cases around the model. Not built (pending: bitquadsynth:spec:logic_bench, logic-bqs_ctrl).
   * - 5
     - Sampling div with ref counts only the beat, so the band search sees nothing.
     - serious
     - Gray counter in the div domain, read through synchronisers.
     - Logic bench at div of 0.9, 1.0 and 1.1 times ref. Not built (pending: bitquadsynth:spec:logic_bench, logic-bqs_ctrl).
   * - 6
     - The transistor loop started 0.5 to 1.1 ns from equilibrium cannot settle in 40 cycles.
     - serious
     - The specification's two runs replace the single transistor run (rows 35 and 38). The settling run starts 50 ps from the locked lead and reads lock over cycles 50 to 60, with a 300 ps step at cycle 60 (row 46). In the model a 100 ps start still reads +249 ppm over cycles 25 to 35 at tt (model on d5f7d02 with the oscillator file's defaults, the note Behavioural loop model, section Results).
     - lock_tt and lock_corners in ``signoff run`` (loop bench, settling run), met at 7.38, 4.38 and 11.77 ppm at tt, ss and ff in the CI run on 25cbcfa (from a held filter at the pump code of the band's count). ``test_lock_window_reads_cycles_50_to_60_with_sign`` and ``test_start_error_must_lie_40_to_60_ps_on_the_leading_side`` in ``tests/test_settle.py``. ``make model-long`` prints every ten-cycle window, and with a 50 ps start it read 44.8, 38.5 and 51.0 ppm over cycles 50 to 60 at tt, ss and ff (model on d5f7d02, same note).
   * - 7
     - A 10 us trim transient at 3 GHz takes hours a sample.
     - serious
     - Each sample settles the detector at three codes and the comparator decides every trial from them, with one trial a sample simulated whole (row 34).
     - Trim bench, timed on one sample first. Not built (pending: bitquadsynth:spec:quad_trimmed).
   * - 8
     - XOR(I,Q) against XOR(Q,I) is zero at every phase.
     - serious
     - XOR(I,Q) against XOR(Qb,I), swapped input order.
     - ``make quaddet`` at tt with 0 and +-4 degrees forced: +94.8 and -94.9 mV, and the decision follows the sign in both chopper states (the detector of commit 611d369). The gain is 23.7 mV per degree at tt and 21.0 at ss against 13.3, and the cause is not found (pending: quaddet-gain). The trim bench with forced error is not built (pending: bitquadsynth:spec:quad_trimmed).
   * - 9
     - The qvco bench left out the divider and detector loads, so the transistor loop would start 16 MHz low.
     - serious
     - The qvco bench loads each core as the loop does (``synth_load``: quadbuf with its wires, div23_cml with its dummy and level converter, the detector inputs), and the loop bench takes its tuning point from the whole deck itself (row 36).
     - The loop bench's check run at the tuning point must read within 300 ppm (``test_check_run_gate_at_300_ppm``): +148.9, +147.0 and -95.6 ppm at tt, ss and ff in the CI run on 25cbcfa. The ten cycles' own error is the stretch row lock_cycles_freq, 108.0, 410.6 and 76.2 ppm, unmet at tt and ss (pending: lock-cycles-freq, held-start-drift, qvco-inphase-ss).
   * - 10
     - The MASH term of the jitter budget was 1.2 to 1.5 ps at a 1.5 MHz crossover.
     - moderate
     - With the 0.9 MHz crossover it is 0.4 to 0.5 ps.
     - ``make budget`` prints the filter at 0.7, 1.0 and 1.3 times the planned loop gain (the note PFD, loop filter, hold switch and loop budget, section Loop budget). The jitter budget is not built (pending: bitquadsynth:spec:jitter).
   * - 11
     - 31 steps of 0.4 degrees do not cover +-8 degrees.
     - moderate
     - A 0.52 degree step, and codes 0 and 31 flag a failure. The string step was set to 2.7 mV for 0.195 degrees a mV with the coupling devices alone holding quadrature. Settled trim runs on a branch not yet merged read 0.35, 1.30 and 0.17 degrees a mV at tt, ss and ff (Design failures, section Oscillator), so the 5-bit DAC meets the step and range budget at no corner. The step is to be sized on the regulated oscillator.
     - ``make bias`` prints the step (2.707 mV at tt with run high, on a73507e). The step's sizing waits for the oscillator's repairs (pending: qvco-repairs), and the trim bench with 7 degrees forced is not built (pending: bitquadsynth:spec:quad_trimmed).
   * - 12
     - Two chopped decisions a bit leave the comparator offset in the code.
     - moderate
     - Two full searches, one in each chopper state, and the mean.
     - Trim bench at ss with 10 mV forced offset. Not built (pending: bitquadsynth:spec:quad_trimmed).
   * - 13
     - NINT and FRAC written separately pass through N = 23 or 25.
     - moderate
     - One shadow word committed by one toggle.
     - Logic bench crossing 24.0 in both orders. Not built (pending: bitquadsynth:spec:logic_bench, logic-bqs_ctrl).
   * - 14
     - Three stacked pump devices at 125 C leave no headroom at the window ends.
     - moderate
     - Replica loop servoing the up current to the down current.
     - ``make chargepump_dc`` at tt, ss and ff on 40deef9 with the bias block's own reference at codes 0, 6 and 15: worst mismatch 0.21, 0.20 and 0.29 % over the window, in ``doc/chargepump_dc_CORNER.csv``. The crossings were run once outside make (0.08 and 0.31 %). ``test_dc_worst_mismatch_either_order`` in ``tests/test_pump.py``.
   * - 15
     - The benches sum to 300 CPU-minutes, 40 minutes of wall time.
     - moderate
     - Wall time is the budget, 100 minutes on 8 cores against the 120-minute limit, with independent runs side by side (row 50).
     - CI's own time at each landing: 50 minutes of wall time and 301.8 CPU-minutes in the clean-clone CI run on 25cbcfa. The specification's aim of 30 minutes is not met (pending: ci-time).

Cases raised while building the first loop
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - a
     - A band chosen at one temperature may not hold lock through -40 to 125 C. Coil loss rises with its metal resistance, lowering the frequency by up to about 0.7 %, and vtune can leave the window. Every row measures at one temperature.
     - serious
     - The case held, and the band and drift rule now sizes every band for 26 MHz of drift plus the count error within each corner's own window. The varactor taps fall with temperature, and ``make drift`` (code chosen at -40 C, every band at -40 and 125 C) measures -5 to -22 MHz at tt and ss and -1 to -18 MHz at ff on d575af4. With that drift the rule's worst margin is +13.7 MHz at tt and +28.7 MHz at ff, but -3.1 MHz at ss (band 2).
     - ``make drift`` and ``make drift-report`` (the note QVCO drift over temperature at a fixed band), ``test_rule_uses_the_largest_drift_either_sign`` in ``tests/test_drift.py``. The ss margin is unmet (pending: drift-rule), and the runs are to be made again after the oscillator's repairs (pending: qvco-repairs).
   * - b
     - The divider cells read their p bits at different moments, and no interval is agreed in which p may change. Near N = 24 all four bits change, and a split read counts 16 or 31.
     - serious
     - All four cells read p within 0.7 ns before the output edge, so p may change from -0.2 to 6.6 ns after the rising edge of out at tt, and a word registered on edge k counts from edge k+1. The loop bench's path (divider buffer, d_cosim register, bridge, standard-cell buffer) lands about 0.2 to 0.3 ns after the edge.
     - ``make mmd_ptiming`` at tt, run before the replica bias and the swallow-enable latch (pending: mmd-characterisation). The flow constraint, the routed delays in the loop bench and the other corners come with the logic flow (pending: p-timing-flow).
   * - c
     - idiv, a beta-multiplier copy, gave 63 uA at ss, -40 C, 1.14 V, and the divider lost edges.
     - serious
     - CML currents from the bandgap; first cell's loads and tails resized.
     - Count bench on the bias block's current; divider_count_ss_cold.

Review of the first schematic loop
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The coupling devices' gate-source peak was 0.39 V against a 0.96 V source, so they never conducted (0.11 uA mean), and a conventional cross pair held quadrature with 23 % of the supply.
     - serious
     - A centre-tap resistor for each core, the amplitude regulated near 0.5 V single-ended, 16/0.13 um coupling devices, and the cross pair used only while seq is high. With seq low its tail switch opens and its gates sit at the tail diode's level (row 41).
     - The qvco bench prints coupling_mean_ua, coupling_factor and phase_rest_deg with seq low at every corner: 152, 145 and 208 uA and -89.5, -87.7 and -90.0 degrees at tt, ss and ff in the CI run on 6bc0b4f, read 50 ns after seq falls. Over the whole deck's 112 ns check run the cores hold -89.6 and -89.9 degrees at tt and ff but leave quadrature at ss and lock in phase (+2.2 degrees over 80 to 100 ns, check_phase_end_deg in the CI run on 25cbcfa; pending: qvco-inphase-ss). ``test_coupling_factor_against_class_c_pulses`` in ``tests/test_oscillator.py``.
   * - 17
     - With the gate bias at 0.65 V the core devices conducted for 243 to 274 degrees.
     - serious
     - A start-up gate level (0.65 V) and a running level (0.43 V at tt) that keeps the devices out of triode. The running level alone does not narrow conduction with a current-source tail, so the pair is 640 um with 9.6 pF gate capacitors and a 9.6 pF tail capacitor.
     - The qvco bench prints conduction_deg on the channel current (the OSDI variable ids) at the running bias: 154, 174 and 141 degrees at tt, ss and ff in the CI run on 6bc0b4f. ``test_conduction_angle_of_cosine_pulses`` and ``test_conduction_angle_of_class_ab_is_over_180`` in ``tests/test_oscillator.py``. The widened pair and its gate capacitors of rows 59 and 67 must keep it under 180 degrees (pending: qvco-repairs).
   * - 18
     - The bands missed 3.050 to 3.075 GHz at ss and 2.925 to 2.932 GHz at ff.
     - serious
     - The band and drift rule with each corner's own window: larger varactors at three offsets, about 230 MHz/V at 3.0 GHz at tt, the bank step kept near 40 MHz, and the fixed MIM re-centred for the new core.
     - band_low, band_high and band_overlap met at tt, ss and ff in the CI run on 6bc0b4f (row 3). The qvco bench prints the rule's margin with 26 MHz of drift: +10.8, -5.5 and +22.4 MHz (pending: drift-rule, kvco-flatness). The core is not drawn, so the extracted bench does not exist (pending: band-rows-extracted, qvco_core-layout).
   * - 19
     - vb2 and vb3 came from 340 kohm and rose 50 mV when the cores started.
     - serious
     - A follower that sinks and sources after each string tap (folded-cascode stage, NMOS output, class-AB PMOS, 27 ohm at 1 MHz), and tail-code bits steered behind cascodes whose gates stay on vbpc, so the code count no longer kicks the string.
     - The qvco bench prints vb2 and vb3 at rest and oscillating at both levels: -0.33, -0.67 and -0.27 mV at the running level at tt, ss and ff in the CI run on 6bc0b4f, against 1 mV. ``make bias`` on a73507e loads the followers with 20 uA either way (0.17 to 0.51 mV).
   * - 20
     - At ss and 3.075 GHz the odd moduli 21 to 27 counted two more (four more at ss and -40 C). The self-biased CML-to-CMOS stage followed the duty of its input and lost a clock in the cycle after a swallow.
     - serious
     - The CML-to-CMOS stage is biased from a half-size replica of its gain stage through 107 kohm, with a 2/4 um gain stage and 37 fF of coupling so it still swings fully at ss and -40 C. A runt on Q1 that remained at ss, 125 C and 0.60 V is removed by a CML latch on the swallow enable, transparent while ckn is high.
     - divider_count in ``signoff run`` (mmd bench, every modulus 20 to 28 at 2.925 and 3.075 GHz and 0.47 and 0.60 V single-ended), met with count_errors 0 at tt, ss and ff in the CI run on 6bc0b4f, and 0 at the crossings by ``make mmd_crossings`` on 0d35d20 (the note Multi-modulus divider, section Cycle counts). ``test_counts_odd_moduli_two_more`` and ``test_counts_fail_on_missing_or_garbled_input`` in ``tests/test_mmd.py``.
   * - 21
     - Kvco measured 108 to 196 MHz/V over bands and vtune, and the first filter held both loop rows only over a loop-gain ratio of 1.3 at ss.
     - serious
     - The filter is 4.7 kohm, 200 pF, 4.5 pF, 5 kohm and 1.0 pF with the measured C(vtune) on vtune (row 39), and the pump code comes from the band's count through a table that aims Icp R1 Kvco at one product (``make pump-code``).
     - ``make budget-all`` on 43914cd stacks Kvco at the locked vtune from the whole deck's seven-point tables for nine targets, 2.925 to 3.075 GHz, each at N 23.4 and 24.6, the corner's filter with its C(vtune) and half a DAC step: -3 dB points of 1.601 to 1.991, 1.171 to 1.680 and 1.709 to 2.027 MHz and 59.1 degrees or more at tt, ss and ff (model, loop formula on the schematic filter and tables), so tt and ff pass the row's 1.875 MHz. One pump-code table cannot hold all three corners, because ss Kvco runs 10 to 29 % below tt's at the same target (pending: pump-code-spread, bitquadsynth:spec:bandwidth). ``test_stack_covers_every_term_and_steps_half_a_code`` in ``tests/test_loop.py`` and ``test_committed_table_serves_every_band`` in ``tests/test_pump_code.py``. The model bench is not built (pending: bitquadsynth:spec:bandwidth, bitquadsynth:spec:phase_margin).
   * - 22
     - The 15 uA sink ran before the PFD was enabled and its charge was never replaced (+58 to 62 ppm in the model at zero start offset), and the lock figure was read on the tank nodes, so a dead buffer would pass.
     - serious
     - The specification's two runs. The settling run has refbuf, pfd, pump, filter and bias as transistors around an oscillator and divider fitted at the corner, passes two clean reference cycles before the PFD's release and starts 50 ps from the locked lead with no uic. The ten cycles of the whole deck start in lock at the running bias with the slow oscillator nodes held, and count the tank and both output pairs.
     - lock_tt and lock_corners (settling run) met at 7.38, 4.38 and 11.77 ppm and lock_count (ten cycles) 0 at tt, ss and ff in the CI run on 25cbcfa. ``test_stored_lock_run_is_read`` in ``tests/test_loop_bench.py`` reads a stored cut of a real lock run. The filter is held at its preset until the release (vtune moved -0.011, -0.009 and -0.011 mV before it; row 52).
   * - 23
     - Planted bugs in the loop bench's lock window, its signed error and the pump charge sign passed every test, and make model stopped in its pre-run with no test running it.
     - serious
     - Known-answer tests for the loop bench's figures, the count and the correction ratio, and a short model run in make test.
     - ``test_planted_bug_fails_its_check`` in ``tests/test_loop_bench.py`` applies ``tests/cases/loop_bug_window.patch``, ``loop_bug_signed.patch`` and ``loop_bug_charge.patch`` to a copy of the bench, and each fails its check. ``test_model_starts_without_uic`` in ``tests/test_settle.py`` runs the behavioural loop for four cycles.
   * - 24
     - At ss and 0.84 V up was 143.2 uA against 148.8 uA down (-3.85 %), and -12 % at 0.90 V, because the replica amplifier's output stopped at 0.477 V.
     - moderate
     - Both input pairs of the replica amplifier fold through mirrors onto one PMOS and one NMOS output device, so vbp reaches within 11 to 42 mV of either rail. The steering switches are wider for 240 uA.
     - ``make chargepump_dc`` at tt, ss and ff on 40deef9, iref from the bias block at codes 0, 6 and 15 over 0.30 V to vdd - 0.30 V: worst mismatch 0.21, 0.20 and 0.29 %, and vbp with the replica node forced 0.1 V either side of out (0.017 to 1.174 V at tt, 0.031 to 1.098 V at ss). Figures in the note Reference buffer, PFD, charge pump and loop filter, section Results.
   * - 25
     - The PFD reset pulse spread from 147 ps at ff to 284 ps at ss against 150 to 250 ps, and no sizing of the reset gates fits a ratio of 1.93 into 1.67.
     - moderate
     - The plan's range is 140 to 300 ps. The PFD is unchanged, and its tt pulse (202 ps) sits near the range's geometric centre.
     - ``make pfd`` at tt, ss and ff on 49011a9: 201.7, 284.0 and 147.4 ps. The net width's gain over leads of 2 to 20 ps either way is 1.015 or more, so there is no dead zone (the note PFD, loop filter, hold switch and loop budget, section Results). ``test_small_leads_show_a_dead_zone_and_a_doubled_gain`` in ``tests/test_pump.py``.
   * - 26
     - The differential amplitude at ss was 0.27 V, half of tt.
     - moderate
     - The 4-bit tail code and the peak detector hold 0.536 to 0.551 V single-ended over the corners. The detector's sequence check (seqok) and input buffers were shown from 0.4 to 0.65 V single-ended.
     - The qvco bench prints amp_code and amplitude_se_v: codes 8, 12 and 6 and 0.536, 0.537 and 0.551 V at tt, ss and ff in the CI run on 6bc0b4f. The divider counts right at 0.47 and 0.60 V (row 20), and ``make quaddet_seq`` holds seqok at 0.4 and 0.65 V at every corner. The buffers were run at tt only (``make quadbuf``, 0.3 to 0.6 V), and the other blocks' crossings are not run (pending: crossings).
   * - 27
     - Twelve 31 kohm varactor bias resistors and a tail mirror filtered only above 12.7 MHz were missing from the noise budget.
     - moderate
     - The tail mirror is filtered at 41 kHz (38 kHz at ss, 43 kHz at ff) with a bypass on its own control (byp), and the varactor bias resistors are 20 kohm, each with its reason in the netlist.
     - The phase noise by source comes with the noise budget (pending: bitquadsynth:spec:jitter).
   * - 28
     - The loopfilter bench set vtune to 0.61 V for a vmid of 0.6 V and read 230 ohm at ss and -416 ohm at ff. Read from vmid, the 10 um switch is 953, 1497 and 528 ohm at tt, ss and ff, nearly a fifth of the new R3 at ss.
     - moderate
     - The bench takes vmid from the bias block's string and reads the switch 10 mV either side of it. The switch is 30 um wide in 10 fingers.
     - ``make loopfilter`` at tt, ss and ff on 09451fd: 321, 504 and 179 ohm (10 % of the 5 kohm R3 at ss), leakage 26 pA or less. ``test_loopfilter_switch_of_the_wrong_sign_fails`` in ``tests/test_pump.py``.
   * - 29
     - The first CI ran 80 minutes for one corner of the whole deck, so three corners, trim samples and faults would exceed the time limit.
     - moderate
     - The two-run loop bench, every bench timed on one corner before it is built out, and independent runs side by side.
     - The loop bench took 69.5, 55.6 and 70.5 CPU-minutes at tt, ss and ff in the clean-clone CI run on 25cbcfa (the note Closed loop on transistors, section Results), and the whole run 50 minutes of wall time (pending: ci-time).
   * - 30
     - The README said the quadrature error is trimmed at start-up by a detector, but no trim logic or bench existed.
     - minor
     - The README says only what was run, and each figure names its run and source.
     - The README's opening states that the trim logic is not built (pending: bitquadsynth:spec:quad_trimmed, logic-bqs_ctrl).
   * - 31
     - The pump code by band index cannot hold the loop gain across corners, and Icp R1 followed the 5 % of the supply.
     - serious
     - A 4-bit icp code in the bias block sets Icp = 90 uA + 10 uA x code, and the pump reference is a current-mode bandgap whose current is a bandgap voltage over rppd of R1's width, so Icp R1 follows neither the supply nor the rppd corner. ``make pump-code`` writes the table from the band's count to the code. The sequencer that reads it is not built.
     - ``make chargepump_dc`` at tt, ss and ff on 40deef9 writes ``doc/icp_code_CORNER.csv`` and prints Icp R1 at code 6 (0.712, 0.703 and 0.724 V) and its change for 1 % of supply (0.054, 0.083 and 0.008 %). ``make budget`` stacks the table's codes (row 21, pending: pump-code-spread). ``test_code_table_known_answer`` in ``tests/test_pump_code.py``. The loop bench still runs a fixed code (row 53), and the sequencer is not built (pending: logic-bqs_ctrl).
   * - 32
     - The rule used a 0.6 V window at every corner, so the ss band that serves 2.925 GHz fell 11 MHz short.
     - serious
     - The rule uses each corner's own window (0.54 V at ss) and is judged over the bands that serve the output range.
     - The qvco bench prints rule_margin_mhz and Kvco at both window halves of every band: +10.8, -5.5 and +22.4 MHz with 26 MHz of drift at tt, ss and ff in the CI run on 6bc0b4f. ``test_rule_margin_drift_and_count_error_add`` in ``tests/test_oscillator.py``. With the drift that ``make drift`` measures the margin is +13.7, -3.1 and +28.7 MHz (row a, pending: drift-rule).
   * - 33
     - Nothing held quadrature at ss, and the XOR detector reads a Q-leading state as 90 degrees.
     - serious
     - The regulated amplitude keeps the coupling devices conducting at ss, seq enables the cross pair only at start-up, and quaddet gains seqok from flip-flops clocked by I that sample Q.
     - The qvco bench prints phase_rest_deg after a start from rest and phase_wrong_deg after a start in the wrong sequence, with seqok, at every corner. A start from rest comes up I leading everywhere, and so does a start forced Q leading through the start sequence. One forced Q leading at the final code and the running bias stays Q leading at tt and ff (+89.5 and +90.0 degrees in the CI run on 6bc0b4f), and seqok reads it as 0 (pending: qvco-sequence). The sequencer's restart on seqok low and the logic bench's sequence-flip case are not built (pending: logic-bqs_ctrl, bitquadsynth:spec:logic_bench).
   * - 34
     - The plan's own CPU lines summed to 266 CPU-minutes before faults, and the loaded oscillator costs about 3 CPU-seconds a nanosecond.
     - serious
     - Benches timed on one sample first, the qvco bench running only what its rows need, and longer sweeps as recorded make targets. The budget is wall time (row 50).
     - In the clean-clone CI run on 25cbcfa the qvco bench took 32.5, 21.6 and 36.2 CPU-minutes and the loop bench 69.5, 55.6 and 70.5 at tt, ss and ff, 301.8 CPU-minutes in all (pending: ci-time).
   * - 35
     - With freq_error_ppm taken from the settling run, a fault only in the top deck passes, and a ten-cycle comparison after a 100 ps step cannot tell half or twice the loop gain from the right one.
     - serious
     - The ten transistor cycles gate count_errors and correction_ratio on the outputs, the lock rows read the settling run over cycles 50 to 60 (row 38), and the model is compared with the settling run over 60 cycles after a 300 ps step.
     - model_agreement met at 6.77, 8.89 and 7.33 % at tt, ss and ff in the CI run on 25cbcfa. ``test_stored_tables_same_model_passes_half_and_twice_gain_fail`` in ``tests/test_settle.py`` (stored tables of the settling run at tt on e42cd8d: 5.6 % for the fitted model, 39.5 and 37.8 % at half and twice the loop gain). Both runs share a linear fitted oscillator whose gain is the secant, within 15 % of the whole deck's band fit (rows 64 and 69), and a divider that places its edges (row 71).

Review of the oscillator landing and of the revised plan
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 36
     - The loop bench's tuning run went through the start-up gate bias and read its plateaus while the core gates were still 150 to 175 mV high, so it put band 2 about 9300 ppm slow at tt.
     - serious
     - The tuning point comes from the whole deck itself, from the held running start that the ten cycles use, with the modulator running, the PFD disabled and the pump output held: two points 0.12 V apart, their secant, and a check run there, with one more check at the fit's root when the first misses the gate. The bench fails when the last check is over 300 ppm. Tuning and check runs span the ten cycles' run (row 55), and the fit is a line whose gain is the secant (row 64).
     - ``test_secant_meets_the_target_in_either_order``, ``test_check_run_gate_at_300_ppm``, ``test_linear_fit_takes_the_secant_as_gain_and_the_check_as_offset`` and ``test_settled_error_leaves_out_the_first_three_divider_edges`` in ``tests/test_loop_bench.py``. CI run on 6bc0b4f: checks of +138.7 then +2.3 ppm at tt, +9.8 ppm at ss and -82.0 ppm at ff.
   * - 37
     - The modulator's XSPICE devices set trtol to 1, so a frequency read in one deck is hundreds of ppm off in another with other devices or options.
     - serious
     - One deck builder (``loop_deck``) writes the start runs, the tuning and check runs, the ten cycles and ``make loop``, with the same modulator, bridges and ``xtrtol=7``.
     - ``test_tuning_point_and_ten_cycles_come_from_one_deck_builder`` in ``tests/test_loop_bench.py`` compares the option, XSPICE and model lines of a tuning deck and a lock deck.
   * - 38
     - Ten cycles started in lock read about 70 % of whatever error the start has, because the loop takes out a start error with a time constant of about 21 reference cycles.
     - serious
     - lock_tt and lock_corners read the settling run over cycles 50 to 60. The ten cycles gate count_errors and correction_ratio and print their own error as the stretch row lock_cycles_freq.
     - CI run on 25cbcfa: freq_error_ppm 7.38, 4.38 and 11.77 at tt, ss and ff (settling run, met), cycles_freq_error_ppm 108.0, 410.6 and 76.2 (ten cycles, pending: lock-cycles-freq, held-start-drift, qvco-inphase-ss). ``test_frequency_error_on_the_outputs_is_a_magnitude_with_its_sign_beside`` and ``test_silent_outputs_fail`` in ``tests/test_loop_bench.py``.
   * - 39
     - The varactors put 1 to 3 pF on vtune, which the budget, the filter and the behavioural oscillator left out.
     - serious
     - C(vtune) measured on the oscillating core at each corner (``make cvtune``), in ``make budget`` at each row's locked vtune, in the behavioural oscillator as a charge on its vtune pin, and in the filter: C2 4.5 pF, R3 5 kohm and C3 1.0 pF.
     - ``make cvtune`` at tt, ss and ff on 5abe95a (2.95 to 1.48 pF over 0.30 to 0.90 V at tt) and ``make budget-all`` on 09451fd: worst margin 60.7, 60.5 and 60.8 degrees and -3 dB points of 1.512 to 1.733, 1.222 to 1.603 and 1.517 to 1.713 MHz at tt, ss and ff (model, loop formula). ``test_segment_charges_of_a_known_capacitor`` in ``tests/test_cvtune.py`` and ``test_cvtune_table_is_read_and_interpolated`` in ``tests/test_loop.py``. The loop bench takes C(vtune) from the committed tables (pending: cvtune-ci).
   * - 40
     - The core devices' drain-gate peak stays under 1.6 V only while the tap sits at most about 0.60 V above vb2, and the tap less vb2 spreads 0.44 to 0.73 V over the corners.
     - serious
     - Not yet repaired. Scratch runs on copies of the core put the window at a tap near 1.03 V (0.58 to 0.62 V above vb2) with a fixed trip, and an ideal 1.0 V tap cleared the drain-gate peak at every corner but left ss in triode by 0.03 V. The repair now planned also lowers (1 + k) A and takes the bias from a level that follows the threshold (rows 56, 65 and 66).
     - The qvco bench prints core_vds_margin_min_v (Vds less Vdsat while conducting) and core_vdg_max_v: +0.032, -0.112 and +0.111 V and 1.603, 1.456 and 1.752 V at tt, ss and ff in the CI run on 6bc0b4f (pending: qvco-overstress, qvco-repairs).
   * - 41
     - Off bank-switch nodes, the released sequence pairs and the top varactor gates reach 1.64 to 1.9 V in steady state, and the bench reads only the core and coupling devices.
     - serious
     - The band inverters hold an off switch's nodes at half the supply, and the sequence pairs' gates sit at the tail diode's level. The top varactor gates wait for the regulated tap, because on the unregulated tap they move the bands 46 to 57 MHz by corner.
     - The qvco bench reads every MOS device of qvco_core from the netlist and prints worst_terminal_v with its device and pair: 1.622 V at tt (a top varactor gate to bulk), 1.559 V at ss and 1.752 V at ff (core drain to gate) in the CI run on 6bc0b4f, with the off switches and sequence pairs no longer among the worst five. ``test_devices_read_from_the_netlist`` and ``test_worst_terminal_follows_the_larger`` in ``tests/test_qvco_bench.py`` (pending: qvco-overstress).
   * - 42
     - The core gates settle in about 110 ns, the varactor gates in 22 to 46 ns and the tail filter in microseconds, and seq opens the tail filter's bypass.
     - serious
     - The loop bench starts every whole-deck run with the slow nodes held where two start runs put them. The tail filter's bypass has its own control, byp, held closed until the band search ends. The gate capacitors wait for the widened pair (rows 59 and 67).
     - The loop bench prints the held values at each corner, and the qvco bench prints each gate's settling time constant from the end of the count: core gates 47, 21 and 61 ns at tt, ss and ff in the CI run on 6bc0b4f. ``test_settling_reads_each_tau_and_the_slowest_gate`` in ``tests/test_qvco_bench.py`` (pending: qvco-repairs).
   * - 43
     - The trim sensitivity that sized the trim step was read 60 to 110 ns after a start, before the gates settled.
     - serious
     - Trim points start with the gate charge held at its settled value and are read five time constants after any step. A trim bench built that way on a branch not yet merged read 0.35, 1.30 and 0.17 degrees a mV at tt, ss and ff (Design failures, section Oscillator), so the step is to be sized again on the regulated oscillator.
     - Pending: qvco-repairs, and the trim bench (bitquadsynth:spec:quad_trimmed).
   * - 44
     - The loop notes quoted the first filter's capacitances.
     - moderate
     - The loop note quotes the bench's own ``filter_capacitance`` figures from the run it names.
     - The note Closed loop on transistors, section Ten cycles started in lock (200.1, 4.527 and 1.011 pF at tt on e42cd8d).
   * - 45
     - The whole deck's cost depends on the machine's load, 5 to 9 CPU-seconds a nanosecond quiet and about 20 in CI.
     - moderate
     - The loop bench runs its independent runs side by side, and its costs are taken from the clean-clone CI run.
     - The note Closed loop on transistors, section Results, gives the loop bench's CPU in the CI run on 25cbcfa (69.5, 55.6 and 70.5 CPU-minutes).
   * - 46
     - The settling run started within 10 ps of the locked lead, so it never showed a phase error settling.
     - serious
     - The settling run starts 50 ps from the locked lead, reads lock over cycles 50 to 60 and takes its 300 ps step at cycle 60, and fails when its start error is outside 40 to 60 ps.
     - ``test_start_error_must_lie_40_to_60_ps_on_the_leading_side`` and ``test_start_error_is_the_largest_of_cycles_0_to_10_with_its_sign`` in ``tests/test_settle.py``. The start error is now signed and the largest over cycles 0 to 10 (row 52).
   * - 47
     - A behavioural oscillator fitted near one target cannot give the bandwidth and lock-time rows over every band.
     - serious
     - The model bench is to fit every band's shape from the band runs, with the whole deck's offset at the target.
     - The model bench is not built (pending: bitquadsynth:spec:bandwidth, bitquadsynth:spec:phase_margin, bitquadsynth:spec:lock_time, make-model-fit).
   * - 48
     - count_errors counted tank cycles alone, so a buffer channel that drops an edge passed every gated row.
     - serious
     - count_errors counts the tank and both output pairs in each divider period, and a period counts once however many disagree.
     - ``test_an_output_edge_dropped_is_a_count_error`` and ``test_silent_outputs_fail`` in ``tests/test_loop_bench.py``. lock_count met with 0 errors over 9 periods at tt, ss and ff in the CI run on 25cbcfa.
   * - 49
     - The oscillator repairs will move Kvco and C(vtune) after the filter and the pump-code table were sized on them.
     - serious
     - C(vtune), ``make pump-code`` and ``make budget`` are to be rerun at every corner after the repairs.
     - Not done until the repairs land (pending: qvco-repairs).
   * - 50
     - From CI's own figures the plan's lines sum to about 650 CPU-minutes, far over 400.
     - serious
     - Wall time is the budget: 100 minutes on 8 cores, with independent runs side by side.
     - The clean-clone CI run on 25cbcfa, with every corner of the loop and qvco benches through, took 50 minutes of wall time and 301.8 CPU-minutes, within the budget but over the specification's aim of 30 minutes (pending: ci-time).
   * - 51
     - At ss the PFD raised UP 3.1 ns after its release with no reference edge, because the reference buffer rested at its trip point (0.669 V at ss) where the ref flip-flop's clock PMOS and evaluate NMOS both conduct.
     - serious
     - The settling run passes two clean reference cycles through the buffer, raises en 0.3 ns after the second as the sequencer will, and the PFD takes en on the following falling edge, half a period before the first counted edge (row 54). The ten cycles' run does the same after a lead-in edge and applies the same first-period check.
     - The pfd benches' release case (``make pfd`` at tt, ss and ff and ``make pfd_crossings``, netlists of commit 75b6e6a): first-period UP 880 to 977 ps and DN 148 to 283 ps, against 1600 ps; on the PFD of c78a6d3 the same release held DN 10.2 to 10.6 ns. ``test_release_over_twice_the_lead_fails``, ``test_stored_clean_release_passes``, ``test_stored_release_with_dn_held_fails``, ``test_stored_release_with_up_held_fails`` and ``test_stored_release_without_its_reference_edge_fails`` in ``tests/test_pump.py``. The settling run and the lock run print the first period's widths and fail above twice the locked lead.

Review of the loop and oscillator on commit d5f7d02, and of the revised plan
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 52
     - The settling deck holds no node until the PFD's release about 20 ns in, so the pump's sink drains the filter alone. vtune fell 14.0 mV at ss and 20.3 mV at ff before the release in the CI run on d5f7d02, about 1700 ppm at ff. The start check reads cycle 0 alone and its magnitude, so a start on the wrong side passes.
     - serious
     - cp and vtune are held at the preset until the release, and the run fails when vtune at the release is more than 2 mV from the preset. The start error is signed and the largest over cycles 0 to 10, and must lie 40 to 60 ps on the reference's leading side.
     - ``test_hold_check_passes_a_held_filter_and_fails_a_drained_one``, ``test_stored_settling_start_with_the_hold_removed_fails`` (two stored 26 ns starts of the settling deck at ss: 0.008 mV held, 12.9 mV with the hold taken out), ``test_settling_deck_holds_the_pump_output_until_the_release``, ``test_start_error_is_the_largest_of_cycles_0_to_10_with_its_sign`` and ``test_start_error_must_lie_40_to_60_ps_on_the_leading_side`` in ``tests/test_settle.py``. The loop bench prints release_vtune_move_mv and the signed start_error_ps at every corner (loop bench at ss on commit 615e45b: 0.009 mV before the release and +44.7 ps; at ff on 3eea1e1: 0.011 mV and +46.3 ps).
   * - 53
     - The loop bench and the settling run use pump code 6 at every corner, while the pump-code table gives 5 for the bands that ss and ff choose at FRAC 0.371, so those corners run about 7 % more Icp than the product would.
     - serious
     - The pump code is the one the sequencer would choose from the band's count through the pump-code table, never a constant, and the run prints its Icp Kvco beside the budget's.
     - ``test_pump_code_at_each_edge_of_a_band``, ``test_pump_code_outside_the_table_fails`` and ``test_budget_product_is_the_codes_current_times_the_band_tables_gain`` in ``tests/test_loop_bench.py``. The loop bench prints band_count_mhz, icp_code, icp_kvco_ua_mhz_per_v and budget_icp_kvco_ua_mhz_per_v at every corner (code 5 at ss on 615e45b and at ff on 3eea1e1, where the fixed code was 6; Icp Kvco 1.14 and 1.15 times the budget's, pending: pump-code-spread).
   * - 54
     - A reference resting near refbuf's trip point sets the PFD's reference flip-flop (0.673 V at ss), and the mend of row 51 is in the bench alone. A reference lost with the PFD enabled would rail vtune, and a detector clocked by that reference could not flag it.
     - serious
     - refbuf gets a defined rest level when its input stops (hysteresis or a weak pull), or en is synchronised to the buffered reference inside the PFD. The pfd bench runs a stopped reference with the divider running and stopped, and a release just after a rising reference edge.
     - refbuf's squaring inverter has three times the first inverter's P/N ratio and trips 40 to 107 mV above its bias, so a stopped input leaves ref low. The PFD takes en on the falling edge of ref, so a release just after a rising edge starts with a reference edge, and a stopped reference never releases it. The pfd benches run the rest, the sequencer's release, the reference stopped high, low and at mid supply with the divider running, and both stopped (``make pfd`` at tt, ss and ff and ``make pfd_crossings``, netlists of commit 75b6e6a): ref rests at 0.5 to 0.6 mV with UP and DN low, against 0.69 to 1.07 V and 43 to 69 ns of UP or DN on c78a6d3 (note Reference buffer, PFD, charge pump and loop filter, section Rest, release and a lost reference). ``test_stopped_*`` and ``test_period_widths_known_answer`` in ``tests/test_pump.py``. The logic bench's case comes with the logic (pending: bitquadsynth:spec:logic_bench).
   * - 55
     - The tuning and check runs read the whole deck 24 to 48 ns after its start, while the ten cycles span about 30 to 110 ns, so the 2053 ppm at ss comes from a drift that no run measures. vtune behind R3, vb2, vo2 and vo3 are not held.
     - moderate
     - The check is read over the same span as the ten cycles with vtune held, and the held nodes are iterated until each starts within 2 mV of its settled value (row 59).
     - Tuning and check runs are 14 reference cycles, the ten cycles' span, and the check prints the tank's frequency in each 20 ns and every held node's offset over its last 20 ns (``test_held_start_drift_reads_each_20_ns_and_the_last_offsets``, ``test_held_start_drift_needs_the_span``). At ss on 615e45b the tank read -1715, -2248, -731, +434 and +711 ppm in each 20 ns while every held node ended within 3.4 mV, and the ten cycles read 284.5 ppm against 2052.8 on 6bc0b4f. The iteration to 2 mV is not built: at tt and ff every held node already ends within 1.88 and 1.51 mV, and at ss three scratch check runs on c661400 showed the cores leaving quadrature and locking in phase over the span (-79.8 to +2.1 degrees), with the climb following the phase, so no held value removes it (the note Closed loop on transistors, section The held start at ss leaves quadrature; pending: held-start-drift, qvco-inphase-ss). The check run prints the phase of Q relative to I in each 20 ns and check_phase_end_deg (``test_held_start_drift_reads_the_phase_of_a_start_that_leaves_quadrature``).
   * - 56
     - The window for the tap less vb2 is 1.6 V + Vth - 2 (1 + k) A, about 0.05 V with k 0.9 and A 0.53 V, narrower than one amplitude code, the count's overshoot, the tank's rise in resistance toward band 0 and the trim's 43 mV on vb2. ff read 1.752 V drain to gate and ss -0.112 V of triode margin in the CI run on 6bc0b4f.
     - serious
     - (1 + k) A comes down (k near 0.7 with the pair widened, row 67), the tap less vb2 is made to track, the amplitude step is fine near the trip, and vb2, vb3 and the trip follow the NMOS threshold but not vdd (row 66). The amplitude code is counted again in the chosen band.
     - The oscillator's voltage window, not built (pending: qvco-overstress).
   * - 57
     - The top varactor group's gates sit at vdd through 20 kohm, so at ss the supply pushes the oscillator by about -58 MHz/V, and 100 uV of supply at 1 MHz gives a sideband near -51 dBc before the loop's suppression. The noise budget has no supply term.
     - moderate
     - The top group's gates move to a filtered reference at the tank's DC, or the pushing goes into the jitter and spur budgets with a stated supply noise. The qvco bench prints the pushing at every corner.
     - The oscillator's voltage window, not built (pending: qvco-repairs, which lists the top varactor gates at the tank's DC).
   * - 58
     - The worst terminal voltage is read over 20 cycles ending 200 ns into the start run, in band 4 at mid-window while the gates still settle, and never in band 0 at the top of the window, with bit 2 off or at the temperature ends.
     - serious
     - Stress and the triode margin are read in every band run at both window ends after five settling time constants and at the drift runs' temperature ends, naming the device and the state.
     - The oscillator's voltage window, not built (pending: qvco-overstress).
   * - 59
     - At ss the held start's varactor gates began 73 to 93 mV and the core gates 90 mV below their bias, and from 20 to 98 ns the amplitude rose from 0.478 to 0.519 V while the frequency fell 6800 ppm, because the held values are read at 3 to 7 ns, before the amplitude settles.
     - moderate
     - The core's gate capacitors are sized with the widened pair, with switches across the gate resistors closed while byp is high if the band search needs the gates settled faster. The loop bench iterates its held start until every held node is within 2 mV (row 55).
     - The oscillator's voltage window, not built (pending: qvco-repairs, which lists the gate capacitors). The held start's iteration is in the loop bench repair (row 55).
   * - 60
     - The two coils in qvco have no mutual coupling, yet 0.5 % between them injects about 5 % of a core's current at 90 degrees against a running coupling factor of 0.073 at ss, so the quadrature error and the trim range rest on a floorplan figure that no run holds.
     - moderate
     - The coils' coupling is stated from their floorplan, and the quadrature case runs with k = +0.005 and -0.005 between them. The trim range must cover it.
     - The oscillator's voltage window, not built (pending: qvco-repairs).
   * - 61
     - The records disagreed with the runs. Rows of this table described states that no longer held, the model note described plateaus the code no longer uses, CI's time against 30 minutes and the band rows' judgement on the extracted core stood in no pending row, and the modulator test planted its RTL faults by inline replacement with no deliberate-test-bug header.
     - moderate
     - This table rewritten to the present state, the note Behavioural loop model rewritten from the code, the pending rows ci-time, band-rows-extracted and layout-extract-targets, and the modulator's RTL faults as patches under ``tests/cases/`` with the header. The README, the loop note and the pending rows quote the clean-clone CI run on commit 623a365 for the loop and the qvco bench; the other block notes keep the runs they name.
     - The records themselves; read at the next review.
   * - 62
     - The loop bench is 973 lines, it imports the settling and C(vtune) modules while they import it, and it keeps a second netlist reader for the filter's capacitors, a probe that computes one error twice, a band-change retry and the 40-cycle make loop.
     - moderate
     - The bench's top reads as its five steps (amplitude code, preset, tuning point beside the divider's fit, locked lead, settling run beside the ten cycles). The settling and C(vtune) modules import nothing from the bench, one netlist reader serves every bench, and make loop has a module of its own.
     - None beyond the structure: bqs/loop_bench.py is the five steps in 378 lines, with the whole deck in bqs/whole_deck.py, the ten cycles in bqs/lock_cycles.py and make loop in bqs/loop_run.py; bqs/settle.py and bqs/cvtune.py import nothing from the bench; the filter's capacitors are read through bqs/netlist.py; the band-change retry and the probe's second error are gone. Read at the next review.
   * - 63
     - In the CI run on d5f7d02 the whole deck's secant Kvco at the lock read 253, 240 and 263 MHz/V at tt, ss and ff, 9 to 26 % above the band tables that size the pump-code table and make budget. By the loop formula that puts the -3 dB point within 2 to 4 % of the row's 1.875 MHz at tt and ff.
     - serious
     - The pump-code table and make budget take Kvco from decks with the whole deck's loads and step options, and the table aims the -3 dB point near 1.5 MHz at every corner and band.
     - ``make kvco-bands`` takes the band gain from the whole deck at seven points a band, each from its own held start, for every band that the budget's nine targets choose, and ``make budget``, ``make pump-code`` and the loop bench's slope gate read its tables (``tests/test_kvco_bands.py``; tables of commit 43914cd). The CI run's secants on c661400 read 0.988, 1.068 and 0.983 of them at tt, ss and ff. With the gain read right, the budget's -3 dB point reaches 1.991 MHz at tt and 2.027 at ff, over the row, and 1.171 at ss, because one pump-code table serves corners whose Kvco differs by 10 to 29 % at the same target (pending: pump-code-spread, bitquadsynth:spec:bandwidth).
   * - 64
     - At ss the fit ran through the tuning points at 0.4421 and 0.5621 V and a check at 0.5624 V, so its slope at the lock came from two runs 0.3 mV apart (337 MHz/V against the secant's 240), and the settling run and the model ran about 1.41 times the target loop gain.
     - serious
     - The fit is linear. Its slope is the secant through the two tuning points, 120 mV apart, and its offset comes from the check at the lock.
     - ``test_linear_fit_takes_the_secant_as_gain_and_the_check_as_offset``, ``test_two_checks_a_fraction_of_a_millivolt_apart_leave_the_gain_alone`` (the ss case of 0.3 mV with a 34 ppm difference) and ``test_linear_fit_of_close_falling_or_garbled_points_fails`` in ``tests/test_loop_bench.py``. The loop bench prints kvco_mhz_per_v, the secant (240.0 MHz/V at ss on ab9fdc5 and 248.7 over the ten cycles' span on 615e45b, against 337 from the old fit).
   * - 65
     - Even at k 0.7 the plan's formulas give a drain-gate peak of 1.62 to 1.66 V at ff one code above the trip and an ss triode margin falling to +0.007 V at A 0.53 V. The window must hold the tap's spread, a code step, 50 mV on either side and the trim's 43 mV, about 0.47 V, and k 0.7 gives about 0.35 V.
     - serious
     - (1 + k) A comes down and the tap less vb2 tracks as well (the tap regulated, or vb2 referred to the tap), with an amplitude step fine enough near the trip. The margins are read over every state at the corners and crossings with the trim at both ends.
     - The oscillator's voltage window, not built (pending: qvco-overstress).
   * - 66
     - The core device needs 0.439 to 0.681 V of gate for 1 uA/um from ff at 125 C to ss at -40 C. A vb2 that does not follow the threshold passes the three corners but leaves about -0.07 V of triode margin at ff, 125 C and 1.14 V, and a coupling device at 0.21 mA at ss and -40 C, near where quadrature was lost.
     - serious
     - vb2, vb3 and the amplitude trip come from a level that follows the NMOS threshold but not vdd. The qvco bench runs ss at -40 C and ff at 125 C with 1.14 V.
     - The oscillator's voltage window, not built (pending: qvco-repairs for the bias level and trip, qvco-overstress for the margins at the crossings).
   * - 67
     - With a current-source tail the gate swing sets the conduction angle, so a gate coupling of 0.7 with 2.5 pF gives about 176 degrees at tt and 202 at ss by a hand model. Widening the pair 1.5 to 1.9 times raises its gate capacitance, so 2.5 pF gives k of only 0.56 to 0.61.
     - serious
     - The pair is widened 1.5 to 1.9 times and its gate capacitors sized from it, 3.7 to 4.7 pF for k 0.7, with the added load taken off the tank's fixed MIM. Conduction read on the channel current must stay under 180 degrees at every corner and crossing.
     - The oscillator's voltage window, not built (pending: qvco-repairs, which lists the gate capacitors).
   * - 68
     - With the divider running and the reference stopped a correct PFD holds DN high and rails vtune in 21 to 31 ns at ss, faster than any flag in the reference's domain can act. When the reference returns, the railed-vtune rule steps the loop one band away.
     - serious
     - A guard inside the PFD, two divider-clocked flip-flops cleared by each reference edge, holds both outputs low after the third divider edge with no reference edge and sets a sticky flag (refloss). When the reference returns the logic reacquires from vmid in the same band.
     - The guard: two kit flip-flops clocked by the divider count its edges (0, 1, 2, 3, held at 3) after a clear of 0.5 to 1 ns from each rising reference edge, and at 3 hold both outputs low and set refloss, a latch cleared by en low. The stopped cases hold both outputs low from the third divider edge without a reference edge (the second at ff, where the clear is shorter than the lead), 390 to 741 ps after it, with refloss set at the same edge, at every corner and crossing (netlists of commit 75b6e6a). Two periods of DN take the vtune node below the window for up to 14.6 ns, while the filter's stored level moves 9 to 16 mV and then drifts on the sink alone, leaving the window after 2.9 to 4.0 us, against 14 to 18 ns with DN held. refloss is a port of pfd and of the top. The logic bench's case (the reference lost and returned while locked, lock regained in the same band) comes with the logic (pending: bitquadsynth:spec:logic_bench).
   * - 69
     - With the check setting only the offset, the fit's slope is the secant, so a check of that slope against the secant cannot fail.
     - moderate
     - The gate compares the secant with the model bench's band fit at the same vtune, from decks with the whole deck's loads and step options, and fails beyond 15 %.
     - The loop bench compares the secant with the whole deck's seven-point table at the secant's middle and fails beyond 15 % either way (band_fit_kvco_mhz_per_v, kvco_over_band_fit). ``test_slope_gate_at_15_percent_either_way``, ``test_band_fit_is_the_whole_tables_local_slope`` and ``test_stored_secants_pass_the_gate_and_a_secant_20_percent_off_fails`` (the CI run's tuning points on c661400 against the tables of 43914cd: 0.988, 1.068 and 0.983 at tt, ss and ff) in ``tests/test_loop_bench.py``.
   * - 70
     - The bench finds the modulator's place by matching four pre-run moduli, and near an integer N the sequence is mostly one modulus, so ``make settle`` at tt with N just above 24.0 stopped before its settling run on d5f7d02. NINT is fixed at 24, so N 23.4 to 24.0 is never run.
     - serious
     - The bench sets or reads the modulator's state at the start instead of matching a pattern, and takes NINT and FRAC over the whole range, integer N included.
     - ``test_moduli_from_reset_follow_the_modulator_at_and_near_an_integer`` (N 24.0, 24.02, 23.97, 23.4 and 24.6), ``test_moduli_from_reset_refuse_an_edge_at_the_release_or_a_missing_edge`` and ``test_corner_takes_every_n_of_the_range`` in ``tests/test_loop_bench.py``; the probe fails when its counted periods differ from the modulator's. ``make settle`` at tt and N 23.4 read +8.90 ppm and at tt and N 24.02 -5.66 ppm over cycles 50 to 60 (commit d9502dc, the note Closed loop on transistors, section Settling runs across N).
   * - 71
     - ``make settle`` at ss and N 24.6 on d5f7d02 read 88.3 ppm over cycles 50 to 60, because the behavioural divider's input bridge fires at the first time point after the crossing. Its edges move in whole 6.5 ps steps, so the loop sees no phase error under one step, and the model's divider is the same block.
     - serious
     - The behavioural divider gets an output edge that the solver places, resolved well under 1 ps, and keeps its modulus count, p latency and fitted delay.
     - ``tests/test_divider_model.py``: the settling deck's oscillator and divider open-loop with the oscillator 30 ppm off drift 0.240 ps a period with no step over 0.25 ps, and the planted bridge-timed edge (``tests/cases/mmd_bug_bridge_edge.patch``) steps 5.05 ps. The settling run fails when its held run's divider edges, the modulator's swing taken out, step more than 0.5 ps (``test_divider_grid_takes_out_the_modulator_and_finds_a_step``; held_divider_step_ps at every corner, 0.002 to 0.010 ps in the runs of that section).. ``make settle`` at ss and N 24.6 now reads +15.49 ppm against 88.3 (commit 615e45b).
