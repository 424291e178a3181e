Design review
=============

The plan was reviewed against the specification before design work, and again by a second reading of the plan. The table keeps one row for each finding: the case that fails, its severity, what was done about it, and the test or run that covers it. Where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - ``make chargepump_dc`` at tt: Icp 145.9 to 150.4 uA, worst mismatch -0.66 % over 0.30 to 0.90 V, in ``doc/chargepump_dc_tt.csv``. ss, ff and the crossings come later (pending: dc-sweep-corners).
   * - 15
     - The benches sum to 300 CPU-minutes, 40 minutes of wall time.
     - moderate
     - Budget of 360 CPU-minutes and 50 minutes of wall time.
     - CI's own time at each landing. The loop bench alone takes longer than planned (the note Closed loop on transistors, section Simulation cost).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - A band chosen at one temperature may not hold lock through -40 to 125 C. Coil loss rises with its metal resistance, lowering the frequency by up to about 0.7 %, and vtune can leave the window. Every row measures at one temperature.
     - serious
     - The case held: with the first bank a band chosen at -40 C needed vtune 23 to 35 mV past the window at 125 C (drift about -26 MHz, two thirds of it coil loss). The bank step was cut to about 34 to 42 MHz, which leaves +2 to +27 mV over bands 1 to 5 (schematic, tt, estimated loads). The margin is thin, and the runs at ss supply and with the band chosen hot are still to do (pending: drift-corners).
     - ``make drift`` with the coil's metal resistance following temperature. Figures in the note QVCO drift over temperature at a fixed band.
   * - 17
     - The divider cells read their p bits at different moments, and no interval is agreed in which p may change. Near N = 24 all four bits change, and a split read counts 16 or 31.
     - serious
     - All four cells read p within 0.7 ns before the output edge, so p may change from -0.2 to 6.6 ns after the rising edge of out at tt, and a word registered on edge k counts from edge k+1. The loop bench's path (divider buffer, d_cosim register, bridge, standard-cell buffer) lands about 0.2 to 0.3 ns after the edge.
     - ``make mmd_ptiming`` at tt. The flow constraint, the routed delays in the loop bench and the other corners come with the logic flow (pending: p-timing-flow).
