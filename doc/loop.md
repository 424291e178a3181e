# Closed loop on transistors

The loop bench (`bqs/loop_bench.py`) runs the whole synthesiser of `blocks/top.sp` in ngspice at one corner: every analog block is transistors and kit passives, the modulator is `rtl/mash111.sv` co-simulated through d_cosim, and its word reaches the divider through `sg13g2_buf_1` cells. Under `signoff run` it is bench `loop`, reading `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. By default it runs the ten cycles started in lock that the lock rows read (`make lock CORNER=tt FRAC=0.371`). `make loop` runs the older whole-deck run from the start sequence, with a reference step, which prints its own error as whole_deck_freq_error_ppm.

## Ten cycles started in lock

The lock rows read ten reference cycles of the whole deck started in lock, with no step. The locked state is a small table that `lock_run` takes: the filter nodes (n1, the pump output cpout and vtune), the band, the amplitude code and the locked lead at the PFD. The settling run hands it over. Until then the bench builds it from its own tuning point and locked lead, and retunes the filter by the frequency error of its probe run (below), because the 36 ns tuning run does not see a settled oscillator.

### Start

Every deck of the lock run starts at the running bias with seq low, so neither the start-up level nor the release of the cross pair has to settle. The operating point is solved without `uic`, with `.ic` holding the three filter nodes at the locked state and 17 slow oscillator nodes at the values described below. With `uic` every node without an `.ic` would start at 0 V, among them the internal node behind the 55 mohm series resistor of every `cap_cmim`, so C1 and every coupling capacitor would start empty. Without it, ngspice solves the operating point with the held nodes forced, and every other node, the kit capacitors' internal nodes included, starts consistent with them. The whole deck's operating point converges at the running bias (vb2 0.4297 V at tt). A drive of 3 mA at the target frequency for three cycles on each tank, cosine on I and sine on Q, starts the tanks in the I-leading sequence, and their amplitude settles within 3 ns.

The slow nodes are those biased through a resistor and AC-coupled to a tank. Because no mean current flows in the resistor, each one settles to its bias node's mean, but once the tanks swing it starts away from it and takes tens of ns to microseconds to return. Started plainly from the operating point at tt, they sat these distances from their bias nodes 3 to 7 ns after the start:

| Nodes | Bias node | Time constant | Offset after a plain start |
|---|---|---|---|
| Core gates gip, gin, gqp, gqn | vb2, vb3 | about 110 ns | -77 to -95 mV |
| Varactor gates v1 | vdd | 46 ns | about -84 mV on v1ip |
| Varactor gates v2, v3 | vo2, vo3 | 24 ns, 22 ns | about -63 and -52 mV on v2ip and v3ip |
| Tail mirror filter mt | itail | 2.4 us | +20 mV |

The 20 mV on mt is charge coupled in as the tail nodes rise with the swing (most likely through the tail devices' gate-drain capacitance, which was not checked), and it would take microseconds to leak away through the 300 kohm. Two short open-loop start runs of the whole deck (8 ns each, PFD disabled) therefore measure each node's offset from its bias node over whole I cycles from 3 to 7 ns. The first starts with the 17 nodes free, the second with each held at its operating-point value less that offset. A held node moves its own offset by 1.0 to 1.6 times the step at tt (the core gates 1.5, mt 1.3, the v3 taps 1.0), so the one step overshoots, and every later deck holds each node where a line through its two (value, offset) pairs crosses zero. At tt a third start run from those values left the core gates 1.6 to 3.2 mV, mt 0.9 mV, the v1 and v2 taps within 2 mV and the v3 taps about -7.5 mV from their bias nodes, against -77 to -95 mV, +20 mV and -50 to -85 mV after a plain start, and +40 to +47 mV, -6.3 mV and up to +41 mV after the single step. These values come from the bench's own run of the same deck, not from a long settled run, and the means of a settled run would not do: a core gate's settled mean is vb2 itself, which is where the operating point already puts it.

### Runs

| Run | Length | PFD | Gives |
|---|---|---|---|
| Start, free and held | 8 ns each | disabled | the 17 `.ic` values |
| Probe | 4.5 reference cycles | disabled | the divider's edges (the first, from the flip-flops' start state, dropped), the moduli matched against the modulator's sequence, the refbuf delay, and the oscillator's mean error over the kept periods |
| Lock | 3 + 10 reference cycles | enabled half a period before cycle 0 | the figures, read over cycles 3 to 13 |

The lock run's reference edges are placed so that their mean lead over the run is the locked lead, less the modulator's swing predicted from the probe's first kept edge at the target frequency. Cycle 0 pairs with the first predicted divider edge whose PFD enable comes after the dropped edge, so the PFD never sees that edge. With the stand-in state, the filter nodes start retuned by the probe's error at the tuning run's Kvco. The edges are still predicted from the probe's first kept edge, which the retuned filter moves by the error times its time from the start (about 15 ps at tt).

### Figures

- freq_error_ppm is the magnitude of the mean frequency error of the differential output oip - oin over the ten cycles, against (NINT + FRAC) times 125 MHz. The signed value is printed beside it as freq_error_signed_ppm.
- count_errors counts the divider periods in the ten cycles (edges of the divider output) whose number of oscillator cycles of ip - in, interpolated at the edges, differs from 16 plus the word on the divider's own inputs (pb0 to pb3, after the standard-cell buffers) 0.5 ns before the period's first edge. The divider samples its word in the last nanosecond before an output edge, and that word sets the period that starts there (Multi-modulus divider, section Modulus bit timing). A period whose count is more than a quarter cycle from a whole number fails the run.
- correction_ratio is the least-squares slope of the pump's net charge per cycle against Icp times the phase error (divider edge less reference edge at the PFD inputs), over the ten cycles. The charge is the change of C1 v(n1) + C2 v(cpout) + C3 v(vtune) from half a period before each reference edge to half a period after, so nothing is added between the pump and the filter. C1, C2 and C3 are the filter netlist's `cap_cmim` instances charged by 1 uA for 1 ns in a small deck at the corner, plus its wire capacitor (130.06, 5.498 and 3.004 pF at tt). The varactors' charge on vtune (about 0.6 pF, 0.4 % of the total) is left out. Icp comes from the locked-lead run. A phase-error range under 20 ps leaves the slope undecided, and the run fails.
- power_mw is the mean supply power over the ten cycles.

The run folder holds `lock_cycles.csv` (phase error, charge and counts by cycle) and `lock_settling.csv` (the output's frequency error over each reference cycle from the start).

### Results at tt

The clean-clone CI run on commit 2d80c42 ran the bench end to end at tt with the two-run start (schematic, NINT 24, FRAC 0.371). Its own tuning point put band 2 at 0.768 V (Kvco 239 MHz/V), the locked lead was 0.763 ns and Icp 149.7 uA. The probe run from the held start found the oscillator 11372 ppm fast, so the filter was retuned to 0.623 V. Over the ten cycles freq_error_ppm read 1018.6 (signed -1018.6, the error falling from -1323 to -777 ppm a cycle), count_errors 0 over nine divider periods, correction_ratio 0.936 and power_mw 24.06, against 100 ppm: **unmet**. The bench took 75.5 CPU-minutes: 17.5 for the start and probe runs, 35.2 for the lock run, and the rest for the amplitude code, tuning point and locked lead. A tuning point that is 1 % off the oscillator in the whole deck is the first thing to mend.

These runs came before the second start run was added. The held start here is the single step, which overshoots. Both runs are schematic, at tt, NINT 24 and FRAC 0.371, from one-off scripts under build/ that called the bench's own functions with the locked state given: band 2 and vtune 0.646 V from the tt band table, amplitude code 8 as the qvco bench finds at tt, and the locked lead (0.745 ns) and Icp (149.0 uA) of the bench's locked-lead run at 0.646 V. The held start is commit c3d626c (lock run with the probe run's edges, the filter retuned at 230 MHz/V). The plain start, with no slow node held and no retune, is the working tree after commit 3f9ea8f and is kept only for comparison. The bench's amplitude-code and tuning-point runs, and so `make lock` end to end, were not run.

| Figure | Held start, retuned | Plain start | Limit |
|---|---|---|---|
| freq_error_ppm (signed) | 1966 (+1966) | 969 (-969) | 100: **unmet** |
| count_errors, over 9 divider periods | 0 | 0 | 0 |
| correction_ratio | 1.027 | 0.932 | 0.7 to 1.4 |
| power_mw | 22.5 | 26.3 | 40 |
| Probe error over its divider periods | -1367 ppm (filter at 0.646 V) | | |
| Filter start | 0.6641 V | 0.646 V | |
| Lead at cycle 3 less the locked lead | -55 ps | -114 ps | |
| refbuf delay | 204 ps | 204 ps | |
| CPU: start, probe, lock run | 3, about 12, 34.6 minutes | none, 13.8, 38.2 minutes | |

The frequency error of the tank and of the outputs over each reference cycle from the start (the first cycle holds the drive):

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Held start, ppm | +432 | +677 | +917 | +1191 | +1447 | +1699 | +1837 | +2072 | +2249 | +2279 | +2363 | +2365 |
| Plain start, ppm | +5466 | +4075 | +2842 | +1809 | +934 | +180 | -562 | -1087 | -1578 | -2119 | -2511 | -2911 |

The held start removes the plain start's fall of about 1000 ppm a cycle, and its amplitude (1.03 V differential, against 1.06 V in the qvco bench) and supply current (18.8 mA) sit near the settled oscillator's, where the plain start's tail filter, 20 mV high, gave 1.18 to 1.20 V and 21.3 to 22.2 mA. But it still rises by about 250 ppm a cycle for the first eight cycles and levels off near +2400 ppm by cycle 11, while vtune falls about 8 mV in the first three cycles and then holds. So the rows are unmet at tt with this start too. The third start run above shows why: the single step left the core gates about 45 mV and the v1 taps about 38 mV above their bias nodes, and as they relaxed the oscillator climbed. It ran +2522 to +2558 ppm from 3 to 7 ns at 0.6641 V once the nodes were held by the two-run line, so the probe's -1367 ppm at 0.646 V, read from the overshot start, also sent the retune the wrong way. The lock run with the two-run start has not been run, so the pre-run length of three cycles is not yet shown to be enough.

count_errors and correction_ratio read as intended on both runs: every divider period held the commanded modulus, and the filter's charge per cycle followed Icp times the phase error to within 3 % (held start) and 7 % (plain start).

At ss the locked-lead run (0.721 ns, 119.4 uA at 0.502 V) and the start run ran (2.9 and 2.6 CPU-minutes), and the held start ran -6000 to -7000 ppm over the probe's periods at the ss band table's 0.502 V. That probe of 4.5 cycles caught only three whole divider periods, so the probe run is now five cycles. The lock run at ss and every run at ff were not run.

### Cost

The whole deck runs at about 22 CPU-seconds a nanosecond at tt, because ngspice's step follows the divider's and the PFD's CMOS edges (1.8 ps on average against the 6.6 ps limit). The two start runs (about 3 CPU-minutes each), the probe (about 13) and a lock run of 3 + 10 cycles (about 35) come to about 55 CPU-minutes a corner, over the 35 CPU-minutes aimed at for the whole loop bench with the settling run.

## Run from the start sequence

`make loop` (`--from-start`) starts near lock from presets the bench measures at that corner itself. Every deck with the whole oscillator starts at the start-up gate bias with 2 ns of drive on both tanks in the I-leading sequence, moves to the running bias at 20 ns and releases the cross pair at 30 ns, as the first loop had to when the whole deck's operating point converged only at the start-up bias. The cores' gates then settle for about another 100 ns.

1. **Amplitude code.** The qvco bench's sequencer stand-in counts the tail code up from the running bias until amphi is high, with the loop's tank loads and band 4 at mid-window, as the sequencer does before the band search.
2. **Tuning point.** `synth_vco` (the QVCO with the quadrature buffers and their wires, the divider and its dummy on Q, and the detector inputs) runs with vtune stepped through 0.45, 0.60 and 0.75 V at the loop run's own time step. A quadratic through the three frequencies gives the vtune of the target, (NINT + FRAC) times 125 MHz. The band comes from the tt tuning table, moved by the measured shift at other corners.
3. **Locked lead.** refbuf, pfd and the pump, with the pump output held at that vtune, run two leads. The lead at which the net charge a cycle is zero is the locked lead, and the slope gives Icp.
4. **Pre-run.** The whole deck runs for ten reference cycles with the PFD disabled. The divider's edges after 40 ns, matched against the modulator's known sequence, give the time of every later divider edge. The reference source rests at mid supply until its first edge, so the buffer's coupling capacitor starts centred.
5. **Main run.** C1, C2 and C3 start at the locked vtune, the PFD is enabled half a period before reference cycle 0, and the reference edges are placed so that their mean lead over the run is the locked lead less 100 ps. A 300 ps reference step comes at cycle 60, and the run lasts 66 cycles.

freq_error_ppm is the mean frequency of the differential I output (the tank nodes) over cycles 50 to 60 against (NINT + FRAC) times 125 MHz. power_mw is the mean supply power over the same cycles. The per-cycle phase error (divider edge minus reference edge, and the same less the modulator's swing and the locked lead) and the frequency error of every ten-cycle window are written to the run folder.

We read lock over cycles 50 to 60, not 25 to 35, because the behavioural loop showed that a start 100 ps from the locked lead still reads +333 ppm (early) or -228 ppm (late) over cycles 25 to 35. The offset decays over about 25 reference cycles at the 0.9 MHz crossover, and over cycles 50 to 60 the late start reads -43 ppm in the model.

### Results at tt, first oscillator

These figures are from the first oscillator (shared centre tap, class-AB cores, unbuffered gate bias), in the CI run of the first loop's landing, `signoff run` of bench loop at tt with the 66-cycle main run, except the point without the divider load, which is `make tuning-point`. They were not rerun on the present oscillator.

| Figure | Value |
|---|---|
| Band, preset vtune with the loop's loads | 2, 0.626 V (3.0191, 3.0421, 3.0674 GHz at 0.45, 0.60, 0.75 V) |
| Preset vtune without the divider and its dummy | 0.560 V |
| Kvco over 0.45 to 0.75 V | 161 MHz/V |
| Locked lead, Icp | 0.743 ns, 149.0 uA |
| refbuf delay | 206 ps |
| Start, loop phase error at cycle 0 | -96 ps (planned -100 ps) |
| Frequency error, cycles 50 to 60 | -291 ppm, against 100 ppm: **unmet** |
| Supply power, cycles 50 to 60 | 15.5 mW, against 40 mW |
| vtune at cycles 0, 28, 56 | 0.618, 0.594, 0.579 V |

The loop did not settle. The oscillator ran about 850 ppm fast over the first 15 cycles, vtune fell about 45 mV below the preset and the phase error grew from -96 ps to -300 ps before it began to turn. At the same vtune the oscillator in the loop runs about 7 MHz faster than in the tuning run, which lasts only 36 ns. A longer run of the tuning deck showed the cause: vb2 and vb3 rise about 50 mV once the cores oscillate and the varactor bias nodes settle over more than 100 ns, so the short tuning run sees an oscillator that is not settled (see Design failures, section Loop and model). lock_tt stands in the pending list with this figure.

![lock transient at tt](plots/lock_tt.png)

The plot is drawn by `make lock-plot` from the run folder above. Its phase error is the loop's own, with the modulator's swing and the locked lead taken out.

### Simulation cost

The QVCO needs 50 time steps a cycle, so the 66-cycle run is about 80,000 time points on about 650 transistors. The transients use KLU, which took a 6 ns slice of the loaded oscillator from 72 to 47 CPU-seconds against the sparse solver. The tt run took 76 CPU-minutes in all (tuning point, lead, pre-run and the 66-cycle main run), most of it the main run.

Because the whole deck takes far over the 30 minutes a corner of the specification, CI runs the loop bench's whole-deck runs at tt alone (`--loop-corners tt`). At ss and ff the bench stops after the locked lead.


## Settling run and model comparison

The lock rows are judged by two runs at each corner. The first is the settling run of `bqs/settle.py` (`make settle CORNER=tt`), in which refbuf, pfd, chargepump, loopfilter and bias are transistors from blocks/, the oscillator and the divider are the behavioural blocks of model/ fitted at that corner, and the modulator is rtl/mash111.sv through d_cosim. The same script runs the behavioural loop of model/ beside it with the same fitted oscillator and divider, the same reference and the same modulator sequence, and compares the two after a reference step.

The script works through these steps:

1. **Fit.** A tuning run of `synth_vco` with every loop load, from loop_bench's tuning deck at the loop's time step, holds vtune at 0.45 V until 240 ns after the running bias and then steps to 0.60 and 0.75 V for 12 ns each. A quadratic through the three frequencies gives the band's frequency, Kvco and curvature, and the locked vtune of (NINT + FRAC) times 125 MHz. The locked-lead run of loop_bench at that vtune gives the lead and Icp, and the divider's delay and p latency come from the mmd benches (see Behavioural loop model, section Fit at a corner).
2. **Held run.** The fitted oscillator and divider run with the modulator for the whole run with vtune held at the locked vtune, and the reference buffer is driven by the planned reference. This gives every divider edge of the locked loop and the buffer's delay for every edge.
3. **Settling run.** The PFD is held in reset through the operating point and released at t = 0, so the sink and the pump start together. C1, C2 and C3 start at the locked vtune through .ic, with no uic. The oscillator starts at a time chosen so that reference edge 0 comes 8 ns after t = 0, and the reference edges are placed so that their mean lead over the run equals the locked lead. The reference steps by 300 ps at cycle 40, and the run ends after reference edge 100.
4. **Model run.** model/loop.sp with the fitted oscillator card, divider parameters, Icp and sink (Icp times the lead over 8 ns), the same oscillator start and the same reference edges.

The phase error of a cycle is the divider edge minus the reference edge at the PFD inputs. The loop phase error is that less the held run's value for the cycle (the locked lead and the modulator's swing), so it reads zero in lock and -300 ps just after the step. Both runs' tables (settle_phase_error.csv and model_phase_error.csv, one row a cycle with the modulus) go in the run folder. The run fails when the start is more than 10 ps from the locked lead, when a reference edge does not have exactly one divider edge within half a period, when the loop phase error reaches 50 ps over cycles 30 to 40, or when the three runs divide by different moduli.

| Figure | Definition | Run |
|---|---|---|
| settle_freq_error_ppm | mean frequency of ip - in over reference cycles 30 to 40 against (NINT + FRAC) times 125 MHz, magnitude (the signed value is printed as settle_freq_error_signed_ppm) | settling run |
| model_error_pct | largest difference between the two runs' loop phase errors over cycles 40 to 99, as a share of the 300 ps step | model run against the settling run |

The settling run hands its state to the ten transistor cycles through `bqs.settle.locked_state`, which run() writes to locked_state.json in the run folder, at cycle 40 before the step (key before_step) and at cycle 100 (key end). Each is sampled half a period before that reference edge.

| Key | Value |
|---|---|
| cycle, time_s | reference cycle and sample time in the settling run |
| n1_v, cp_v, vtune_v | C1 node (xlf.n1), C2 node (pump output cp) and C3 node (vtune) |
| band, amp_code | band and amplitude code of the run |
| lead_s | mean divider minus reference edge at the PFD over the ten cycles up to this one, less the modulator's swing |
| ref_edge_s | time of this reference edge at the PFD |
| ref_phase_cycles | phase of the differential I output at that edge, in cycles after its last rising zero crossing |

### Results at tt, FRAC 0.371

These figures are from `python3 -m bqs.settle --corner tt --amp-code 8 --tuning-dir build/settle/tune-tt --mmd-dir build/settle/mmd-tt` on commit e5d1338, with the tuning run and the mmd bench (`tools/mmd.py main`) run separately on the same deck and code. The settling run's waveforms were simulated once and read again after the lock window was corrected to end before the step. The settling run is schematic transistors with the behavioural oscillator and divider, and the model run is the behavioural model. The amplitude code 8 is the qvco bench's figure at tt and was not counted in this run.

| Figure | Value |
|---|---|
| Tuning run, band 2, at 0.45, 0.60, 0.75 V | 2.997462, 3.033496, 3.069057 GHz |
| Drift on the first plateau, 170 to 240 ns after the running bias | +1398 ppm (2.985362 GHz at 100 ns, 2.993277 GHz at 170 ns) |
| Fitted locked vtune, Kvco at 0.60 V | 0.6541 V, 238.6 MHz/V |
| Locked lead, Icp | 0.746 ns, 149.0 uA |
| mmd periods, delay from input to out (modulo 333 ps), p latency | whole cycles at 16 to 31, 58 ps, one cycle |
| refbuf delay | 208 ps |
| Start, loop phase error at cycle 0 | -2.7 ps |
| Loop phase error, cycles 30 to 39 | +19.5 to +19.6 ps, no slip |
| settle_freq_error_ppm, cycles 30 to 40 | +43.8 ppm |
| model_error_pct, cycles 40 to 99 | 6.2 % |
| model_error_pct of the model with 0.5 and 2 times the loop gain | 44.2 % and 42.8 % |

The loop phase error less the lead and swing, every tenth cycle:

| Cycle | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 | 80 | 90 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Settling run, ps | -2.7 | 21.6 | 20.0 | 19.6 | -288.1 | -195.0 | -50.7 | 41.1 | 67.4 | 67.4 | 47.7 |
| Model, ps | -2.1 | 13.2 | 9.1 | 4.8 | -303.4 | -208.8 | -62.3 | 33.3 | 60.5 | 57.2 | 36.9 |

- The settling run holds about 20 ps above the lead of the locked-lead run before the step, where the model holds 2 to 15 ps, so the largest difference after the step (18.5 ps) is mostly that offset.
- The step overshoots by about 67 ps (22 % of the step) at cycles 80 to 90 and has not settled at cycle 100, so the end state in locked_state.json still carries a lead of 0.800 ns against 0.746 ns.
- The fitted band comes from an oscillator still drifting by 1400 ppm in 70 ns, so the settled transistor oscillator is faster than the fit (see Design failures, section Loop and model).

CPU at tt, one thread: tuning run 40.0 minutes (284 ns, 8.5 s a nanosecond on the shared machine), mmd bench 5.2 minutes, locked lead 2.4 minutes, divider fit 0.8 minutes, held run about 0.7 minutes, settling run about 26 minutes (read from the process list, since the script's own count was lost when the first reading stopped on the lock window), model run 0.9 minutes, about 76 minutes in all against the 35 planned for the whole loop bench at a corner.

At ss the same command (amplitude code 12, the qvco bench's figure) was stopped during the mmd bench, after the fit of the oscillator and the pump: band 1 read 3.009455, 3.042467 and 3.072308 GHz at 0.45, 0.60 and 0.75 V, the first plateau still moved 2406 ppm from 170 to 240 ns, and the fit gave a locked vtune of 0.6188 V, Kvco 209.5 MHz/V, a locked lead of 0.730 ns and Icp 120.6 uA. Its tuning run took about 34 CPU-minutes. ff has not been run.
