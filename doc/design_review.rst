Design review
=============

The plan was reviewed against the specification before design work, and again by a second reading of the plan. The first schematic loop was then reviewed by reading its netlists and running patched copies of its benches at every corner. The table keeps one row for each finding: the case that fails, its severity, what was done about it, and the test or run that covers it. Where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - Loop recomputed: 150 uA, 6.8 kohm, 130 pF, 5.5 pF, R3 C3 pole near 12 MHz, 0.9 MHz crossover.
     - ``tests/test_loop.py`` (0.33 MHz and 42 degrees for the old values). ``make budget`` prints crossover and margin from an AC run of ``blocks/loopfilter.sp``. The model bench rows come later (pending: bandwidth, phase_margin).
   * - 2
     - The bandwidth row is closed-loop, but the plan printed the open-loop crossover. A 1.5 MHz crossover has its -3 dB point at 2.4 to 2.9 MHz.
     - serious
     - bandwidth_mhz is the -3 dB point of the reference-to-output phase transfer. The crossover is set at 0.9 MHz.
     - ``tests/test_loop.py`` checks the measure on a second-order loop whose crossover and -3 dB point differ. The model bench at both ends of N and the window comes later (pending: bandwidth).
   * - 3
     - Eight bands of 57 to 63 MHz cannot span 470 MHz with 25 % overlap.
     - serious
     - Kvco raised so every band is at least 75 MHz wide at ss, bank step sized from the measured shifts.
     - ``make tuning`` at tt (schematic, estimated loads): 2.796 to 3.276 GHz, smallest overlap 38 %, narrowest band 78 MHz. The qvco bench at ss, ff and the crossings comes later (pending: band_low, band_high, band_overlap).
   * - 4
     - A SAR band search can end one step plus one count from the target, vtune rails, and a count-based lock detector still reads lock.
     - serious
     - Nearest-band recount, phase-based lock detect with the vtune window check, one band step then fail.
     - Logic bench cases around the model. Not built yet (pending: logic_bench).
   * - 5
     - Sampling div with ref counts only the beat, so the band search sees nothing.
     - serious
     - Gray counter in the div domain, read through synchronisers.
     - Logic bench at div of 0.9, 1.0 and 1.1 times ref. Not built yet (pending: logic_bench).
   * - 6
     - The transistor loop started 0.5 to 1.1 ns from equilibrium cannot settle in 40 cycles.
     - serious
     - Start 100 ps from the locked lead with C1, C2 and C3 at the locked vtune. Our model showed the 25 to 35 window still fails (+333 ppm for a start 100 ps early, -228 ppm for 100 ps late), because the offset decays over about 25 cycles. Lock is read over cycles 50 to 60 of a 70-cycle run, the start is 100 ps late, and the 300 ps step is at cycle 60.
     - ``make model`` and ``make model-long`` print the error of every ten-cycle window. The loop bench reads lock_tt on transistors at tt: 291 ppm, unmet, because the preset vtune is 45 mV off the settled point (pending: lock_tt). Its CPU time is in the note Closed loop on transistors.
   * - 7
     - A 10 us trim transient at 3 GHz takes hours a sample.
     - serious
     - Short transients per trial code with alterparam and reset.
     - Trim bench, timed on one sample first. Not built yet (pending: quad_trimmed).
   * - 8
     - XOR(I,Q) against XOR(Q,I) is zero at every phase.
     - serious
     - XOR(I,Q) against XOR(Qb,I), swapped input order.
     - ``benches/quaddet.sp`` with 0 and +-4 degrees forced: +107 and -107 mV and the decision follows the sign in both chopper states (schematic, tt). The gain is 26.8 mV per degree, twice the plan's figure, and is not explained yet. The trim bench with forced error comes later (pending: quad_trimmed).
   * - 9
     - The qvco bench left out the divider and detector loads, so the transistor loop would start 16 MHz low.
     - serious
     - ``synth_vco`` in ``blocks/top.sp`` holds every tank load, and the loop bench takes its tuning point from it at the loop's own time step.
     - The loop bench prints vtune_lock_v. ``make tuning-point`` also finds the point without the divider load: 0.626 V with it and 0.560 V without at tt, so the divider and its dummy move the band by about 10 MHz. The loop's first ten cycles still read about 850 ppm fast, because the 36 ns tuning run does not see the settled oscillator (pending: lock_tt).
   * - 10
     - The MASH term of the jitter budget was 1.2 to 1.5 ps at a 1.5 MHz crossover.
     - moderate
     - With the 0.9 MHz crossover it is 0.4 to 0.5 ps.
     - ``make budget`` at +-20 % loop gain prints the loop figures. The jitter budget is not built yet (pending: jitter).
   * - 11
     - 31 steps of 0.4 degrees do not cover +-8 degrees.
     - moderate
     - A 0.52 degree step, codes 0 and 31 flag a failure. The QVCO moves 0.055 degrees per mV, so the bias string step is 9.5 mV.
     - ``make bias`` prints the step (9.52 mV). The trim bench with 7 degrees forced comes later (pending: quad_trimmed).
   * - 12
     - Two chopped decisions a bit leave the comparator offset in the code.
     - moderate
     - Two full searches, one in each chopper state, and the mean.
     - Trim bench at ss with 10 mV forced offset. Not built yet (pending: quad_trimmed).
   * - 13
     - NINT and FRAC written separately pass through N = 23 or 25.
     - moderate
     - One shadow word committed by one toggle.
     - Logic bench crossing 24.0 in both orders. Not built yet (pending: logic_bench).
   * - 14
     - Three stacked pump devices at 125 C leave no headroom at the window ends.
     - moderate
     - Replica loop servoing the up current to the down current.
     - ``make chargepump_dc`` at tt, ss and ff with the bias block's own reference at codes 0, 6 and 15: worst mismatch 0.29 % over the window, in ``doc/chargepump_dc_CORNER.csv``. The crossings were run once outside make (0.08 % and 0.31 %).
   * - 15
     - The benches sum to 300 CPU-minutes, 40 minutes of wall time.
     - moderate
     - Budget of 360 CPU-minutes and 50 minutes of wall time.
     - CI's own time at each landing. The loop bench alone takes longer than planned (the note Closed loop on transistors, section Simulation cost).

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
     - The case held: with the first bank a band chosen at -40 C needed vtune 23 to 35 mV past the window at 125 C (drift about -26 MHz, two thirds of it coil loss). The bank step was cut to about 34 to 42 MHz, which leaves +2 to +27 mV over bands 1 to 5 (schematic, tt, estimated loads). The margin is thin, and the runs at ss supply and with the band chosen hot are still to do (pending: drift-corners).
     - ``make drift`` with the coil's metal resistance following temperature. Figures in the note QVCO drift over temperature at a fixed band.
   * - b
     - The divider cells read their p bits at different moments, and no interval is agreed in which p may change. Near N = 24 all four bits change, and a split read counts 16 or 31.
     - serious
     - All four cells read p within 0.7 ns before the output edge, so p may change from -0.2 to 6.6 ns after the rising edge of out at tt, and a word registered on edge k counts from edge k+1. The loop bench's path (divider buffer, d_cosim register, bridge, standard-cell buffer) lands about 0.2 to 0.3 ns after the edge.
     - ``make mmd_ptiming`` at tt. The flow constraint, the routed delays in the loop bench and the other corners come with the logic flow (pending: p-timing-flow).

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
     - A centre-tap resistor for each core, the amplitude regulated near 0.5 V single-ended, 16/0.13 um coupling devices, and the cross pair used only while seq is high (its tail opened and its gates pulled to vss when seq is low).
     - The qvco bench at tt, ss and ff prints coupling_mean_ua (127 to 191 uA a device), coupling_factor (0.07 to 0.15) and phase_rest_deg with seq low (-87.6 to -90.0 deg), in the note Quadrature oscillator, section Results.
   * - 17
     - With the gate bias at 0.65 V the core devices conducted for 243 to 274 degrees.
     - serious
     - A start-up gate level (0.65 V) and a running level (0.43 V at tt) that keeps the devices out of triode. The running level alone does not narrow conduction with a current-source tail, so the pair is 640 um with 9.6 pF gate capacitors and a 9.6 pF tail capacitor.
     - The qvco bench prints conduction_deg, read on the channel current (the OSDI variable ids), at the running bias at every corner: 154 deg at tt, 175 deg at ss, 142 deg at ff. The measure is tested in ``tests/test_oscillator.py`` against pulses of known width.
   * - 18
     - The bands missed 3.050 to 3.075 GHz at ss and 2.925 to 2.932 GHz at ff.
     - serious
     - The band and drift rule with each corner's own window: larger varactors at three offsets, about 230 MHz/V at 3.0 GHz at tt, the bank step kept near 40 MHz, and the fixed MIM re-centred for the new core.
     - band_low, band_high and band_overlap at tt, ss and ff in ``signoff run`` (qvco bench, schematic). ``make tuning-bands`` on the present taps gives 2.781 to 3.160 GHz at ss and 2.841 to 3.220 GHz at ff, overlap 56.0 % or more. The extracted core comes later (pending: qvco_core-layout).
   * - 19
     - vb2 and vb3 came from 340 kohm and rose 50 mV when the cores started.
     - serious
     - A follower that sinks and sources after each string tap (folded-cascode stage, NMOS output, class-AB PMOS, 27 ohm at 1 MHz), and tail-code bits steered behind cascodes whose gates stay on vbpc, so the code count no longer kicks the string.
     - The qvco bench prints vb2 and vb3 at rest and oscillating at the start-up and running levels: within 0.16 mV at the start-up level and 0.26 to 0.64 mV at the running level, 50 ns after seq falls, at tt, ss and ff. ``make bias`` loads the followers with 20 uA either way (0.17 to 0.51 mV).
   * - 20
     - At ss and 3.075 GHz the odd moduli 21 to 27 counted two more (four more at ss and -40 C). The self-biased CML-to-CMOS stage followed the duty of its input and lost a clock in the cycle after a swallow.
     - serious
     - The CML-to-CMOS stage is biased from a half-size replica of its gain stage through 107 kohm, with a 2/4 um gain stage and 37 fF of coupling so it still swings fully at ss and -40 C. A runt on Q1 that remained at ss, 125 C and 0.60 V is removed by a CML latch on the swallow enable, transparent while ckn is high.
     - The mmd bench (row divider_count) counts every modulus 20 to 28 at 2.925 and 3.075 GHz and 0.47 and 0.60 V single-ended, from a register clocked by the divider: count_errors 0 at tt, ss and ff (``signoff sim``) and at ss, -40 C and ff, 125 C with 1.14 V (``make mmd_crossings``), schematic, in the note Multi-modulus divider, section Cycle counts. The counting code is tested in ``tests/test_mmd.py`` (right count, two more on odd moduli, falling edges, garbled and missing inputs).
   * - 21
     - Kvco measured 108 to 196 MHz/V over bands and vtune, and the first filter held both loop rows only over a loop-gain ratio of 1.3 at ss.
     - serious
     - The plan's filter (4.7 kohm, 200 pF, 5.5 pF, 8 kohm, 1.5 pF, with 0.6 pF of varactor on vtune), and the pump code taken from the band's count through a table that holds Icp Kvco on one product.
     - ``make budget`` at tt, ss and ff stacks Kvco at the locked vtune for 2.925, 3.0 and 3.075 GHz, N 23.4 and 24.6, the corner's filter and half a DAC step, with the pump currents measured by ``make chargepump_dc`` for each code: -3 dB 1.254 to 1.760 MHz and 59.4 degrees or more (model, note PFD, loop filter, hold switch and loop budget, section Loop budget). The filter alone keeps 59.2 degrees at +30 % at tt and 55.0 at ss. Icp R1 Kvco runs from 130.2 MHz (ss) to 158.5 MHz (tt) against a target of 145.2 MHz (pending: pump-code-spread). ``tests/test_loop.py`` and ``tests/test_pump_code.py`` hold the known answers. The model bench's rows come later (pending: bandwidth, phase_margin).
   * - 22
     - The 15 uA sink ran before the PFD was enabled and its charge was never replaced (+58 to 62 ppm in the model at zero start offset), and the lock figure was read on the tank nodes, so a dead buffer would pass.
     - serious
     - The two runs of the plan. The settling run enables the PFD at t = 0 and starts within 10 ps of the locked lead with no uic. The ten cycles of the whole deck start in lock at the running bias, with the slow oscillator nodes held at corrected values through the operating point, and read the frequency on oip and oin.
     - ``make settle CORNER=tt``: start error -2.7 ps, settle_freq_error_ppm +43.8 (behavioural oscillator and divider, transistor pump and filter). The loop bench at tt (ten cycles in lock) reads freq_error_ppm on the outputs: 1966 ppm on commit c3d626c (pending: lock_tt, lock_corners). ``tests/test_loop_bench.py`` reads a stored cut of a real lock run.
   * - 23
     - Planted bugs in the loop bench's lock window, its signed error and the pump charge sign passed every test, and make model stopped in its pre-run with no test running it.
     - serious
     - Known-answer tests for the loop bench's figures, the count and the correction ratio, and a short model run in make test.
     - ``tests/test_loop_bench.py`` applies ``tests/cases/loop_bug_window.patch``, ``loop_bug_signed.patch`` and ``loop_bug_charge.patch`` to a copy of the bench, and a test fails on each. ``tests/test_settle.py`` runs the behavioural loop for a few cycles without uic.
   * - 24
     - At ss and 0.84 V up was 143.2 uA against 148.8 uA down (-3.85 %), and -12 % at 0.90 V, because the replica amplifier's output stopped at 0.477 V.
     - moderate
     - Both input pairs of the replica amplifier fold through mirrors onto one PMOS and one NMOS output device, so vbp reaches within 11 to 42 mV of either rail. The steering switches are wider for 240 uA.
     - ``make chargepump_dc`` at tt, ss and ff, iref from the bias block at codes 0, 6 and 15 over 0.30 V to vdd - 0.30 V: worst mismatch 0.21 %, 0.20 % and 0.29 %, and vbp with the replica node forced 0.1 V either side of out (0.017 to 1.174 V at tt, 0.031 to 1.098 V at ss). Figures in the note Reference buffer, PFD, charge pump and loop filter, section Results.
   * - 25
     - The PFD reset pulse spread from 147 ps at ff to 284 ps at ss against 150 to 250 ps, and no sizing of the reset gates fits a ratio of 1.93 into 1.67.
     - moderate
     - The plan's range is 140 to 300 ps. The PFD is unchanged, and its tt pulse (202 ps) sits near the range's geometric centre.
     - ``make pfd`` at tt, ss and ff: 201.7, 284.0 and 147.4 ps. The net width's gain over leads of 2 to 20 ps either way is 1.015 or more, so there is no dead zone (schematic, note PFD, loop filter, hold switch and loop budget, section Results). ``tests/test_pump.py`` holds the dead-zone reader's known answers.
   * - 26
     - The differential amplitude at ss was 0.27 V, half of tt.
     - moderate
     - The 4-bit tail code and the peak detector hold 0.51 to 0.56 V single-ended at every corner. The detector's sequence check (seqok) and input buffers were shown from 0.4 to 0.65 V single-ended.
     - The qvco bench prints amp_code and amplitude_se_v at every corner (codes 8, 12 and 6, 0.524 to 0.544 V), ``make quaddet_seq`` at tt, ss and ff. The divider and buffer benches over that range come with the divider repair (pending: crossings).
   * - 27
     - Twelve 31 kohm varactor bias resistors and a tail mirror filtered only above 12.7 MHz were missing from the noise budget.
     - moderate
     - The tail mirror is filtered at 41 kHz (38 kHz at ss, 43 kHz at ff) with a bypass while seq is high, and the varactor bias resistors are 20 kohm, each with its reason in the netlist.
     - The phase noise by source comes with the noise budget (pending: jitter).
   * - 28
     - The loopfilter bench set vtune to 0.61 V for a vmid of 0.6 V and read 230 ohm at ss and -416 ohm at ff. Read from vmid, the 10 um switch is 953, 1497 and 528 ohm at tt, ss and ff, nearly a fifth of the new R3 at ss.
     - moderate
     - The bench takes vmid from the bias block's string and reads the switch 10 mV either side of it. The switch is 30 um wide in 10 fingers.
     - ``make loopfilter`` at tt, ss and ff: 321, 504 and 179 ohm (6 % of R3 at ss), leakage 26 pA or less (schematic). The reader rejects a resistance of the wrong sign (``tests/test_pump.py``).
   * - 29
     - The first CI ran 80 minutes for one corner of the whole deck, so three corners, trim samples and faults would exceed the time limit.
     - moderate
     - The two-run loop bench, and every bench timed on one corner before it is built out.
     - The ten cycles in lock cost about 55 CPU-minutes at tt and the settling run about 76 (tuning run 40), as first built. CI now runs the loop bench with its settling run and ten cycles at tt, ss and ff (59.0, 49.2 and 56.3 CPU-minutes in the clean-clone CI run on commit 1297511). CPU of each bench in the notes Closed loop on transistors and Multi-modulus divider.
   * - 30
     - The README said the quadrature error is trimmed at start-up by a detector, but no trim logic or bench existed.
     - minor
     - The README says only what was run, and each figure names its run and source.
     - Read in the README's opening and results table, which state that the trim logic is not built (pending: quad_trimmed, logic-bqs_ctrl).
   * - 31
     - The pump code by band index cannot hold the loop gain across corners, and Icp R1 followed the 5 % of the supply.
     - serious
     - Pump side: a 4-bit icp code in the bias block sets Icp = 90 uA + 10 uA x code, and the pump reference is a current-mode bandgap whose current is a bandgap voltage over rppd of R1's width, so Icp R1 follows neither the supply nor the rppd corner. The choice of the code from the band's count comes with the logic.
     - ``make chargepump_dc`` at tt, ss and ff writes ``doc/icp_code_CORNER.csv`` (every code at mid-window) and prints Icp R1 at code 6 (0.712, 0.703 and 0.724 V) and its change for 1 % of supply (0.054, 0.083 and 0.008 %). The stacked loop gain with the code comes with ``make budget`` and the logic (pending: logic_bench).
   * - 32
     - The rule used a 0.6 V window at every corner, so the ss band that serves 2.925 GHz fell 11 MHz short.
     - serious
     - The rule uses each corner's own window (0.54 V at ss) and is judged over the bands that serve the output range.
     - The qvco bench prints rule_margin_mhz and Kvco at both window halves of every band at every corner, with the rule tested in ``tests/test_oscillator.py``. ``make drift`` measured -25 to -44 MHz of drift with the code kept on the diode-stack taps. The varactor taps now fall with temperature, the drift is -1 to -22 MHz, and with it the margin is +13.7 MHz at tt, -3.1 MHz at ss and +28.7 MHz at ff over the band tables of ``make tuning-bands`` (pending: drift-rule).
   * - 33
     - Nothing held quadrature at ss, and the XOR detector reads a Q-leading state as 90 degrees.
     - serious
     - The regulated amplitude keeps the coupling devices conducting at ss, seq enables the cross pair only at start-up, and quaddet gains seqok from flip-flops clocked by I that sample Q.
     - The qvco bench prints phase_rest_deg after a start from rest and phase_wrong_deg after a start in the wrong sequence with seq high, with seqok, at every corner. A start from rest comes up I leading everywhere, and seqok reads it. A start forced Q leading through the start sequence (phase_wrong_start_deg) flips at every corner, at ff only since the taps follow temperature, and one forced at the final code and the running bias flips only at ss. Coupling gates cut while seq is high flipped every case in scratch runs but weakened the running coupling, so they were not kept (pending: qvco-sequence). seqok reads every Q-leading end as 0, and the sequencer is to restart from reset on it. The logic bench's sequence-flip case comes with the logic (pending: logic_bench).
   * - 34
     - The plan's own CPU lines summed to 266 CPU-minutes before faults, and the loaded oscillator costs about 3 CPU-seconds a nanosecond.
     - serious
     - Benches timed on one sample first, the qvco bench from vtune plateaus in one run per band, and the rest as recorded make targets within 400 CPU-minutes for CI.
     - The clean-clone CI runs record their CPU time in the README. The qvco bench costs 61 to 97 CPU-minutes a corner against the plan's 20, the mmd count bench 8 to 12, and the ten cycles in lock about 55 at tt.
   * - 35
     - With freq_error_ppm taken from the settling run, a fault only in the top deck passes, and a ten-cycle comparison after a 100 ps step cannot tell half or twice the loop gain from the right one.
     - serious
     - The lock rows read the ten transistor cycles started in lock on the outputs, with count_errors and correction_ratio of their own, and the model is compared with the settling run over 60 cycles after a 300 ps step.
     - ``make settle CORNER=tt``: model_error_pct 6.2 %, and 44.2 and 42.8 % with half and twice the loop gain. ``tests/test_settle.py`` holds those tables and fails both. The loop bench at tt prints count_errors 0 and correction_ratio 1.027 (commit c3d626c). model_agreement stays pending until the loop bench runs the settling run.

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
     - The tuning point comes from the whole deck itself, from the held running start that the ten cycles use, with the modulator running, the PFD disabled and the pump output held: two points 0.12 V apart, their secant, and a check run there, with one more check at the fitted root when the first is over 100 ppm off. The bench fails when the last check is over 300 ppm.
     - ``tests/test_loop_bench.py`` (the secant in either order, the 300 ppm gate, the root through the nearest three points). Tuning and check runs are six cycles, read from the fourth divider edge, and the fit goes through both tuning points and the last check (``test_settled_error_leaves_out_the_first_three_divider_edges``, ``test_spread_fit_spans_the_tuning_points_and_the_last_check``). Clean-clone CI run on commit 1297511: checks -11.5, +11.7 and -83.2 ppm at tt, ss and ff.
   * - 37
     - The modulator's XSPICE devices set trtol to 1, so a frequency read in one deck is hundreds of ppm off in another with other devices or options.
     - serious
     - One deck builder (``loop_deck``) writes the start runs, the tuning and check runs, the ten cycles and ``make loop``, with the same modulator, bridges and ``xtrtol=7``.
     - ``test_tuning_point_and_ten_cycles_come_from_one_deck_builder`` compares the option, XSPICE and model lines of a tuning deck and a lock deck.
   * - 38
     - Ten cycles started in lock read about 70 % of whatever error the start has, because the loop takes out a start error with a time constant of about 21 reference cycles.
     - serious
     - lock_tt and lock_corners read the settling run over cycles 50 to 60. The ten cycles gate count_errors and correction_ratio and print their own error as the stretch row lock_cycles_freq.
     - Clean-clone CI run on commit 1297511: freq_error_ppm 38.8, 63.1 and 30.2 at tt, ss and ff (settling run), cycles_freq_error_ppm 234.9, 1932.1 and 264.6 (ten cycles, pending: lock-cycles-freq, held-start-drift). Tests for the error's sign and size and for silent outputs in ``tests/test_loop_bench.py``.
   * - 39
     - The varactors put 1 to 3 pF on vtune, which the budget, the filter and the behavioural oscillator left out.
     - serious
     - C(vtune) measured on the oscillating core at each corner (``make cvtune``), in ``make budget`` at each row's locked vtune, in the behavioural oscillator as a charge on its vtune pin, and in the filter: C2 4.5 pF, R3 5 kohm and C3 1.0 pF.
     - ``make cvtune`` at tt, ss and ff (2.95 to 1.48 pF over 0.30 to 0.90 V at tt) and ``make budget-all`` on the resized filter: worst margin 60.7, 60.5 and 60.8 degrees and -3 dB points of 1.512 to 1.733, 1.222 to 1.603 and 1.517 to 1.713 MHz at tt, ss and ff. ``tests/test_cvtune.py`` and ``tests/test_loop.py``. The loop bench takes C(vtune) from the committed tables (pending: cvtune-ci).
   * - 40
     - The core devices' drain-gate peak stays under 1.6 V only while the tap sits at most about 0.60 V above vb2, and the tap less vb2 spreads 0.44 to 0.73 V over the corners.
     - serious
     - Not yet repaired. Scratch runs on copies of the core put the window at a tap near 1.03 V (0.58 to 0.62 V above vb2) with a fixed trip, and an ideal 1.0 V tap cleared the drain-gate peak at every corner but left ss in triode by 0.03 V. A series regulator cannot hold the tap both quiet and through the code count, so a resistive tap with a triode PMOS trimmed by a slow loop is being designed (the note Quadrature oscillator, section Voltage window).
     - The qvco bench prints core_vds_margin_min_v (Vds less Vdsat while conducting) and the terminal peaks of every device. Pending: qvco-overstress, qvco-repairs.
   * - 41
     - Off bank-switch nodes, the released sequence pairs and the top varactor gates reach 1.64 to 1.9 V in steady state, and the bench reads only the core and coupling devices.
     - serious
     - The band inverters hold an off switch's nodes at half the supply, and the sequence pairs' gates sit at the tail diode's level (scratch runs at fixed codes: at most 1.07 and 1.33 V, from 1.71 and 1.76 V). The top varactor gates wait for the regulated tap, because on the unregulated tap they move the bands 46 to 57 MHz by corner.
     - The qvco bench reads every MOS device of qvco_core from the netlist and prints worst_terminal_v with its device and pair (tested in ``tests/test_qvco_bench.py`` on a stored netlist). Pending: qvco-overstress.
   * - 42
     - The core gates settle in about 110 ns, the varactor gates in 22 to 46 ns and the tail filter in microseconds, and seq opens the tail filter's bypass.
     - serious
     - The loop bench starts every whole-deck run with the slow nodes held where two start runs put them. The tail filter's bypass has its own control, byp, held closed until the band search ends. The 4 pF coupling capacitors wait for the regulated tap, because on the present tap they took ss out of Class-C (181.5 degrees).
     - The loop bench prints the held values at each corner, and the qvco bench prints each gate's settling time constant from the end of the count (tests on a stored decay). Pending: qvco-repairs.
   * - 43
     - The trim sensitivity that sized the trim step was read 60 to 110 ns after a start, before the gates settled.
     - serious
     - Not yet remeasured.
     - Pending: qvco-repairs, and the trim bench (bitquadsynth:spec:quad_trimmed).
   * - 44
     - The loop notes quoted the first filter's capacitances.
     - moderate
     - The loop note quotes the bench's own ``filter_capacitance`` figures from the run it names.
     - The loop note.
   * - 45
     - The whole deck's cost depends on the machine's load, 5 to 9 CPU-seconds a nanosecond quiet and about 20 in CI.
     - moderate
     - The loop bench runs its independent runs side by side, and its costs are taken from the clean-clone CI run.
     - The README records each bench's CPU and the CI run's wall time.
   * - 46
     - The settling run started within 10 ps of the locked lead, so it never showed a phase error settling.
     - serious
     - The settling run starts 50 ps from the locked lead, reads lock over cycles 50 to 60 and takes its 300 ps step at cycle 60, and fails when its start error is outside 40 to 60 ps.
     - ``test_start_error_must_lie_40_to_60_ps_from_the_lead``. The loop bench at tt started 45.5 ps from the lead and read +29.2 ppm.
   * - 47
     - A behavioural oscillator fitted near one target cannot give the bandwidth and lock-time rows over every band.
     - serious
     - The model bench is to fit every band's shape from the band runs with the whole deck's offset at the target.
     - Pending: bitquadsynth:spec:bandwidth, phase_margin, lock_time and make-model-fit (the model bench is not built).
   * - 48
     - count_errors counted tank cycles alone, so a buffer channel that drops an edge passed every gated row.
     - serious
     - count_errors counts the tank and both output pairs in each divider period, and a period counts once however many disagree.
     - ``test_an_output_edge_dropped_is_a_count_error`` and ``test_silent_outputs_fail``. The loop bench at tt: 0 errors over 9 periods.
   * - 49
     - The oscillator repairs will move Kvco and C(vtune) after the filter and the pump-code table were sized on them.
     - serious
     - C(vtune), ``make pump-code`` and ``make budget`` are to be rerun at every corner after the repairs.
     - Pending: qvco-repairs.
   * - 50
     - From CI's own figures the plan's lines sum to about 650 CPU-minutes, far over 400.
     - serious
     - Wall time is the budget: 100 minutes on 8 cores, with independent runs side by side.
     - The clean-clone CI run on commit 6bc0b4f, with every corner of the loop and qvco benches through, took 52 minutes of wall time and 289 CPU-minutes (1297511: 52 minutes, 301 CPU-minutes). The README records each bench's CPU.
   * - 51
     - At ss the PFD raised UP 3.1 ns after its release with no reference edge, because the reference buffer rested at its trip point (0.669 V at ss) where the ref flip-flop's clock PMOS and evaluate NMOS both conduct.
     - serious
     - No block changed. The settling run passes two clean reference cycles through the buffer and releases the PFD half a period before the first counted edge, and the PFD bench checks the first period after such a release.
     - ``make pfd`` at tt, ss and ff and ``make pfd_crossings`` (first-period UP 1036 to 1107 ps, DN 147 to 282 ps, against 1600 ps), ``tests/test_pump.py``. The settling run prints the first period's widths and fails above twice the locked lead: UP 1108 ps and DN 200 ps at tt.
