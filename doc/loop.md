# Closed loop on transistors

The loop bench (`bqs/loop_bench.py`) runs the whole synthesiser of `blocks/top.sp` in ngspice at one corner: every analog block is transistors and kit passives, the modulator is `rtl/mash111.sv` co-simulated through d_cosim, and its word reaches the divider through `sg13g2_buf_1` cells. Under `signoff run` it is bench `loop`, reading `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. `make loop CORNER=tt FRAC=0.371` runs the same script outside sign-off.

## How a run starts

The loop starts near lock, as the specification allows, from presets the bench measures at that corner itself. Every deck with the whole oscillator starts at the start-up gate bias with 2 ns of drive on both tanks in the I-leading sequence, moves to the running bias at 20 ns and releases the cross pair at 30 ns, because the whole deck's operating point converges only at the start-up bias. The cores' gates then settle for about another 100 ns.

1. **Amplitude code.** The qvco bench's sequencer stand-in counts the tail code up from the running bias until amphi is high, with the loop's tank loads and band 4 at mid-window, as the sequencer does before the band search.
2. **Tuning point.** `synth_vco` (the QVCO with the quadrature buffers and their wires, the divider and its dummy on Q, and the detector inputs) runs with vtune stepped through 0.45, 0.60 and 0.75 V at the loop run's own time step. A quadratic through the three frequencies gives the vtune of the target, (NINT + FRAC) times 125 MHz. The band comes from the tt tuning table, moved by the measured shift at other corners.
3. **Locked lead.** refbuf, pfd and the pump, with the pump output held at that vtune, run two leads. The lead at which the net charge a cycle is zero is the locked lead, and the slope gives Icp.
4. **Pre-run.** The whole deck runs for ten reference cycles with the PFD disabled. The divider's edges after 40 ns, matched against the modulator's known sequence, give the time of every later divider edge. The reference source rests at mid supply until its first edge, so the buffer's coupling capacitor starts centred.
5. **Main run.** C1, C2 and C3 start at the locked vtune, the PFD is enabled half a period before reference cycle 0, and the reference edges are placed so that their mean lead over the run is the locked lead less 100 ps. A 300 ps reference step comes at cycle 60, and the run lasts 66 cycles.

freq_error_ppm is the mean frequency of the differential I output (the tank nodes) over cycles 50 to 60 against (NINT + FRAC) times 125 MHz. power_mw is the mean supply power over the same cycles. The per-cycle phase error (divider edge minus reference edge, and the same less the modulator's swing and the locked lead) and the frequency error of every ten-cycle window are written to the run folder.

We read lock over cycles 50 to 60, not 25 to 35, because the behavioural loop showed that a start 100 ps from the locked lead still reads +333 ppm (early) or -228 ppm (late) over cycles 25 to 35. The offset decays over about 25 reference cycles at the 0.9 MHz crossover, and over cycles 50 to 60 the late start reads -43 ppm in the model.

## Results at tt, first oscillator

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

## Simulation cost

The QVCO needs 50 time steps a cycle, so the 66-cycle run is about 80,000 time points on about 650 transistors. The transients use KLU, which took a 6 ns slice of the loaded oscillator from 72 to 47 CPU-seconds against the sparse solver. The tt run took 76 CPU-minutes in all (tuning point, lead, pre-run and the 66-cycle main run), most of it the main run.

Because the whole deck takes far over the 30 minutes a corner of the specification, CI runs it at tt alone. At ss and ff the bench stops after the tuning point and the locked lead, and lock_corners stays pending until the two-run method of the specification (a settling run with the fitted behavioural oscillator and dividers, and ten cycles on transistors started in lock) is built.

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
