# Closed loop on transistors

The loop bench (`bqs/loop_bench.py`) judges the loop rows at one corner by the two runs of the specification. Under `signoff run` it is bench `loop`, reading `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and `make lock CORNER=... NINT=... FRAC=...` runs it the same way outside sign-off, at any N from 23.4 to 24.6. The whole deck is the synthesiser of `blocks/top.sp`: every analog block is transistors and kit passives, the modulator is `rtl/mash111.sv` co-simulated through d_cosim, and its word reaches the divider through `sg13g2_buf_1` cells.

The bench's top is its five steps, and it runs side by side what does not depend on the other:

1. **Amplitude code**, counted as the sequencer does before the band search (the qvco bench's start from rest).
2. **Preset**: the band and vtune from the corner's band table (`doc/qvco_tuning_CORNER.csv`), and a first pump code from that band's count in the pump-code table.
3. **Tuning point** of the whole deck (bqs/whole_deck.py), beside the **divider's fit** (the mmd bench at the corner, its p latency and the behavioural divider's delay) and **C(vtune)** measured at the run's own band and amplitude code (bqs/cvtune.py).
4. **Pump code and locked lead**: the code that the sequencer takes from the band's count, and the locked lead and Icp of refbuf, pfd and the pump at that code with the pump output held at the tuning point.
5. **Settling run**, with the model run after it (bqs/settle.py), beside the **ten cycles in lock** (bqs/lock_cycles.py).

`make loop` (bqs/loop_run.py) runs steps 1 to 4 and then the whole deck for 40 cycles. The settling and C(vtune) modules import nothing from the bench, and the filter's capacitors are read through the one netlist reader (bqs/netlist.py).

Every whole-deck run (the start runs, the tuning and check runs, the ten cycles and `make loop`) is written by one deck builder, `loop_deck`, with the same modulator and bridges and `.option xtrtol=7`. Any XSPICE device makes ngspice set trtol to 1, and trap's frequency error follows the step, so a frequency read in a deck with other devices or options would be hundreds of ppm off (design review, row 37).

## Whole-deck tuning point

### Running start

Every whole-deck run starts at the running bias with seq low, so neither the start-up level nor the release of the cross pair has to settle. The operating point is solved without `uic`, with `.ic` holding the three filter nodes at the run's vtune and 17 slow oscillator nodes at the values described below. With `uic` every node without an `.ic` would start at 0 V, among them the internal node behind the 55 mohm series resistor of every `cap_cmim`, so C1 and every coupling capacitor would start empty. Without it, ngspice solves the operating point with the held nodes forced, and every other node, the kit capacitors' internal nodes included, starts consistent with them. The whole deck's operating point converges at the running bias (vb2 0.4297 V at tt). A drive of 3 mA at the target frequency for three cycles on each tank, cosine on I and sine on Q, starts the tanks in the I-leading sequence, and their amplitude settles within 3 ns.

The slow nodes are those biased through a resistor and AC-coupled to a tank. Because no mean current flows in the resistor, each one settles to its bias node's mean, but once the tanks swing it starts away from it and takes tens of ns to microseconds to return. Started plainly from the operating point at tt, they sat these distances from their bias nodes 3 to 7 ns after the start:

| Nodes | Bias node | Time constant | Offset after a plain start |
|---|---|---|---|
| Core gates gip, gin, gqp, gqn | vb2, vb3 | about 110 ns | -77 to -95 mV |
| Varactor gates v1 | vdd | 46 ns | about -84 mV on v1ip |
| Varactor gates v2, v3 | vo2, vo3 | 24 ns, 22 ns | about -63 and -52 mV on v2ip and v3ip |
| Tail mirror filter mt | itail | 2.4 us | +20 mV |

The 20 mV on mt is charge coupled in as the tail nodes rise with the swing (most likely through the tail devices' gate-drain capacitance, which was not checked), and it would take microseconds to leak away through the 300 kohm. Two short open-loop start runs of the whole deck (8 ns each, PFD disabled) therefore measure each node's offset from its bias node over whole I cycles from 3 to 7 ns. The first starts with the 17 nodes free, the second with each held at its operating-point value less that offset. A held node moves its own offset by 1.0 to 1.6 times the step at tt (the core gates 1.5, mt 1.3, the v3 taps 1.0), so the one step overshoots, and every later deck holds each node where a line through its two (value, offset) pairs crosses zero. At tt a third start run from those values left the core gates 1.6 to 3.2 mV, mt 0.9 mV, the v1 and v2 taps within 2 mV and the v3 taps about -7.5 mV from their bias nodes, against -77 to -95 mV, +20 mV and -50 to -85 mV after a plain start, and +40 to +47 mV, -6.3 mV and up to +41 mV after the single step. These values come from the bench's own run of the same deck, not from a long settled run, and the means of a settled run would not do: a core gate's settled mean is vb2 itself, which is where the operating point already puts it.

### Tuning point

The tuning point is read in the whole deck itself, from the held running start, with the modulator running, the PFD disabled and the pump output held by a bench source (a switch of 1 ohm to a fixed level, opened when a run releases the PFD). Two runs at the table's vtune less and plus 0.06 V give a secant to the target, (NINT + FRAC) times 125 MHz, and a check run at the secant's vtune must read within 300 ppm or the bench fails. When the first check misses that, one more runs at the fit's root (below), and the gate reads that one. Earlier a check over 100 ppm off was refined too, but each check now spans the ten cycles' run (about 10 CPU-minutes on a quiet machine at ss, twice that in CI), so a check inside the gate stands. A secant outside the tuning window fails the bench; no other band is tried.

Tuning and check runs are 14 reference cycles, the length of the ten cycles' run (3 cycles after the release and the 10 that are read, and one more), and each reads the tank's mean frequency over the divider periods from the fourth divider edge to the last. So the tuning point is read over the span that the ten cycles read (design review, row 55). The frequency is the tank's cycles between those edges, interpolated between its crossings, over the time between them. Whole counts over the edges' span would not do, because the divider's delay still drifts early in a run (about 33 ps over three periods at tt). The first three edges are left out because the held start is not settled: at ss the tank climbs about 3500 ppm over the first 25 ns.

The check run prints the tank's frequency error and the phase of Q relative to I in each 20 ns from its start, the spread of the errors after the first (held_start_drift_ppm) and the phase over the last whole 20 ns, 80 to 100 ns (check_phase_end_deg), and every held node's mean offset from its bias node over its last 20 ns (held_node_offset_max_mv, naming the worst node). These show how far the held start is from a settled one over the span.

The behavioural oscillator of the settling run and the model is a line about the check run (design review, rows 64 and 69): its gain is the secant through the two tuning points, 120 mV apart, and its frequency at the check's vtune is the check's. A check only sets the offset, because the slope between two runs a few mV apart is their reading noise (337 MHz/V at ss from a check 0.3 mV from a tuning point, against the secant's 240, in the clean-clone CI run on d5f7d02). The tank's amplitude and common mode come from the check run's last 3 ns, and C(vtune) is the quadratic about the check's vtune through the bench's own C(vtune) points (seven over the window, at the run's band and amplitude code). The other bands follow the band table, moved by the fitted band's shift. The fitted oscillator's root, where the settling run starts, must lie inside the tuning window.

The check run is also the divider's probe for the ten cycles. Its first divider edge comes from the flip-flops' start state and is dropped. The modulator is clocked by every divider edge after its reset's release at 1.05 ns and holds p at 8 until the first, and each period divides by the word on the divider's inputs at its first edge, so the moduli of every period from the first kept edge on follow from the count of edges since the release (`model_loop.moduli_from_reset`). The probe's counted periods must equal them, or the bench fails. No pattern of moduli is matched, so the bench runs at an integer N and near one (design review, row 70). The reference buffer's delay is read there too.

### The held start at ss leaves quadrature

At ss the check's tank climbs about 3000 ppm over its span while every held node ends within 3.4 mV of its bias node (section Results). Three scratch check runs at ss looked for the node behind it: the working tree of commit c661400, schematic, N 24.371, amplitude code 12, band 1, pump code 6, the held start and the check both at 0.5021 V (the secant's middle, 36 mV below the CI run's check at 0.5387 V, so every window reads about 3000 ppm lower than CI's), 646 nodes saved, one ngspice thread each, 474, 538 and 466 CPU-seconds. The decks and waves were not kept. Each cell below is the tank's error and the phase of Q relative to I (-90 deg is I leading by a quarter cycle) in each 20 ns.

| Window | Run 1, the bench's held start | Run 2, the sequence pairs' sources held too | Run 3, core gates started 4 to 10 mV higher |
|---|---|---|---|
| 0 to 20 ns | -4435 ppm, -79.8 deg | -4439, -79.8 | -5096, -70.4 |
| 20 to 40 ns | -4939, -61.8 | -4935, -61.7 | -4262, -25.2 |
| 40 to 60 ns | -3442, -21.9 | -3424, -21.7 | -2827, +2.7 |
| 60 to 80 ns | -2416, -0.1 | -2419, 0.0 | -2465, +5.4 |
| 80 to 100 ns | -2189, +2.1 | -2190, +2.1 | -2349, +4.4 |

- The cores leave quadrature and lock in phase. In run 1 the distance from quadrature grows about 1.65 times in each 10 ns (8, 12, 21, 35, 57 and 79 deg), so quadrature is unstable there, and the tank's frequency climbs with the phase and stops once the cores are in phase.
- No bias drifts. After the first window vb2, vb3, itail, vdd and the bias block's nodes stay within 0.3 mV and vtune's mean within 1.4 mV.
- The largest movers that are not held, the sequence pairs' floating sources (+118 and +121 mV), are not the cause: held in run 2, they moved 30 and 45 mV and no window moved by more than 20 ppm.
- The held core gates are not the cause: started 6.7 mV higher in run 3, they moved the last two windows by 50 to 160 ppm, and the phase left quadrature sooner, with the climb following it.
- vtune's ripple grows from 22 to 68 mV peak to peak as the cores fall in phase, and mt's from 1.0 to 3.4 mV: the two cores' 2f currents cancel on the nodes they share in quadrature and add in phase. The shared vtune node is the likely coupling path, but no run isolated it.

So holding more nodes, or iterating the held values to 2 mV, cannot remove the climb at ss: the oscillator changes its mode over the span, and the held nodes' late offsets follow that change. At tt and ff every held node already ends within 1.88 and 1.51 mV (CI runs on commits 623a365 and 25cbcfa), and the iteration is not built. The fix is the oscillator's (pending: qvco-inphase-ss). tt and ff were not run this way, the ten cycles at ss were not read for phase, and the qvco bench, which reads its seq-low phase 50 ns after seq falls, was not run. The check run now prints the phase of Q relative to I in each 20 ns beside the frequency, and check_phase_end_deg, its mean over the last whole 20 ns (80 to 100 ns). `make lock CORNER=ss` on commit 43914cd (schematic, 57.3 CPU-minutes) read -80.3, -64.4, -26.3, -0.9 and +2.2 deg at its check's 0.5387 V, beside the same -1574, -2111, -589, +583 and +860 ppm that CI read on 623a365, so the cores leave quadrature at the bench's own tuning point too.

### Pump code

The sequencer takes the pump code from the chosen band's count at vmid (vdd/2) through the pump-code table (doc/pump_code.csv), and so does the bench (design review, row 53). The count is read off the whole deck's own fit at vmid, since the sequencer counts on the oscillator the deck holds. The locked lead, the settling run and the ten cycles all run at that code. The preset takes the band table's frequency at vmid for a first code, which only the tuning and check runs use, and there the PFD is disabled. The bench prints the run's Icp Kvco (the locked-lead run's Icp times the fit's gain) beside the budget's for the same band (the code's up current at mid-window from doc/icp_code_CORNER.csv times the Kvco of the whole deck's table, doc/kvco_whole_CORNER.csv, at the locked vtune) and their ratio.

### Slope gate

The fit's gain is the tuning points' secant, so nothing in the fit itself can show a wrong slope (design review, row 69). After the tuning point the bench reads the corner's whole-deck table of `make kvco-bands` (section Band gain from the whole deck), which must hold the preset's band, and takes that band's Kvco at the secant's middle from the quadratic through the three table points nearest it (band_fit_kvco_mhz_per_v). The bench fails when the secant differs from it by more than 15 % either way, and prints the ratio (kvco_over_band_fit). Both come from decks with the whole deck's loads and step options. Against the CI run's tuning points on commit c661400 the gate reads 0.988 at tt, 1.068 at ss and 0.983 at ff with the tables of commit 43914cd (`test_stored_secants_pass_the_gate_and_a_secant_20_percent_off_fails` in tests/test_loop_bench.py, which also fails secants 20 % above and below the band fit at each corner).

## Kvco of the band tables and of the whole deck

The pump-code table and `make budget` took Kvco from the qvco bench's band tables, three points a band read through a quadratic. In the clean-clone CI run on commit d5f7d02 the whole deck's secant between its two tuning points, 120 mV apart around the lock, read 253, 240 and 263 MHz/V at tt (band 2), ss (band 1) and ff (band 2). The band tables' quadratic over the same spans gives 228.5, 216.2 and 225.5 MHz/V. We looked for the cause at tt, band 2, amplitude code 8, at that run's two tuning points (0.586 and 0.706 V). The runs below are scratch runs on the working tree of commit 668db06, whose schematic is that of d5f7d02, and were not kept. Every figure is schematic, and each secant is over the two tuning points.

| Run | Deck and start | Secant (MHz/V) |
|---|---|---|
| 1 | whole deck, held start measured at 0.646 V and used at both points, as the loop bench runs it | 253.2 |
| 2 | whole deck, each point from its own held start | 257.3 |
| 3 | the qvco bench's deck (tank loads, bias block, 6 ps fixed step, no XSPICE device), band 2 throughout, each point from run 2's held start | 255.0 to 256.5 in every 4 ns from 4 to 48 ns |
| 4 | the same deck started as the band runs start (operating point at the running bias, seq released at 10 ns), band 2 throughout | 238 at 4 ns, 250 at 24 ns, 254 to 257 from 48 to 100 ns |
| 5 | as run 4, band 0 for 40 ns, then band 2 | 227 in the 4 ns after the switch, 254 to 258 from then to 100 ns after it |
| 6 | as run 4, band 5 for 40 ns, then band 2 | 238 to 240 from 4 to 32 ns after the switch, 244.5 at 56 ns |
| 7 | the band runs of `make tuning-bands` (bands stepped 7, 6, 4, 5, 1, 0, 2, 3), at the two points | 239.4 |
| 8 | the same band runs at 0.30, 0.60 and 0.90 V, read through the quadratic as `make budget` reads a band table | 223.2 |
| 9 | the committed doc/qvco_tuning_tt.csv, made on commit d575af4, through the same quadratic | 228.5 |

Runs 1 and 2 took 28.6 CPU-minutes together with their operating point and start runs, and runs 3 to 8 took 7 (from its wall time), 16, 24, 14, 21 and 26.

- The held start is not the cause. A start measured at each point moves the secant by 1.6 % (runs 1 and 2). Its drift is common to both points: in run 1 both fell by 75 to 260 ppm in each 8 ns, and the secant over each 8 ns window from 8 to 48 ns stayed within 1.3 % of the whole read's.
- Loads and step options are not the cause. With the same held start the qvco bench's deck reads within 0.5 % of the whole deck (runs 2 and 3), and at 0.586 V the two read 3030.4 and 3030.6 MHz.
- The band runs' start from the operating point is not the cause. Its secant is low for the first tens of ns but reaches 254 MHz/V by 48 ns and stays there (run 4).
- Stepping the bands in one run is one cause. When a bank bit opens, its switch nodes sit near ground and rise toward vsw only slowly. In run 6, 50 ns after band 5 gave way to band 2, bit 0's nodes were at 0.16 V and bit 2's at -0.03 V, against 0.57 V for a switch that was never closed. With the tank's swing on nodes near ground those switches turn on over part of each cycle, which is what holding off nodes at half the supply avoids (we did not probe the switch currents). The band runs read band 2 from 21 to 25 ns after it came in, and 27 and 33 ns after bits 0 and 2 had opened, which leaves the secant 6.5 % low (runs 4 to 7) and the band about 10 MHz low.
- Reading three points 0.3 V apart through a quadratic is the other cause. The tuning curve is an S, steepest near the window's middle, where the top varactor group's C-V step lies, so the quadratic reads the slope there 6.8 % low (runs 7 and 8).
- The committed table reads 2.4 % above the present band runs (runs 8 and 9). It was made before the off bank-switch nodes moved to half the supply.

Chained, these steps take run 2's 257.3 MHz/V to the committed table's 228.5: 257.3 x 0.995 (deck) x 0.935 (band stepping) x 0.932 (quadratic) x 1.024 (older schematic).

### Band gain from the whole deck

`make kvco-bands CORNER=c` (bqs/kvco_bands.py) takes every band that the presets choose from the band table for the budget's nine targets (N 23.4 to 24.6 in steps of 0.15), and runs the whole deck of `loop_deck` at seven points evenly spread over the window (0.30 to 0.90 V at tt, 0.30 to 0.84 V at ss, 0.30 to 0.96 V at ff) in each of them. Each point solves its own operating point and measures its own held start (two start runs), then one open run of six reference cycles with the PFD disabled and the pump output held, read from the fourth divider edge as the tuning points are. The divider is set to the first target that chose the band, so the step is the one a loop at that target would take. The amplitude code is the corner's entry in CODES (8, 12 and 6, as the qvco bench kept them), the pump code is the pump-code table's near the target (the PFD is off, so it only sets the pump's own bias), and up to eight ngspice runs go at once. A point whose operating point fails both at run high and in the sweep from low is run once more, after the others, from the operating point of the nearest vtune that solved in its band. `RESUME=1` reads again every point that an earlier run finished in the run folder, from its waves, instead of running it. The table, doc/kvco_whole_c.csv, is in the band tables' format with a first line that names the command. `make budget`, `make pump-code` and the loop bench's slope gate read it, and a file whose first line does not start with "# generated by make kvco-bands" or whose band lacks one of its seven points stops them.

The three-point tables of commit ff1ec2d (0.30 V, mid-window and vdd - 0.30 V, for the bands that serve 2.925, 3.0 and 3.075 GHz) read the gain at the lock 7 to 13 % below the whole deck's secants there, because a quadratic through the window's ends and middle cannot follow the S of the tuning curve: at tt, band 3, the secant over 0.555 and 0.675 V read 253.7 MHz/V against 224.3 from that table (the earlier form of this note). The seven-point tables were made on a worktree of commit c661400 (the schematic of commit 43914cd) carrying the seven-point change to bqs/kvco_bands.py and bqs/presets.py, whose bands, points and table format are those of 43914cd; tt's last point and the read-back ran 43914cd's code. They were committed in 43914cd. tt ran five bands, ss four and ff five, 35, 28 and 35 points, with three, two and three ngspice runs at once. At tt, band 1, 0.60 V both operating-point solves failed; the point was run again from 0.50 V's operating point, whose solve took 3 CPU-seconds, and the other 34 points were read again from their runs with `--resume`. The runs took 256.3, 155.2 and 268.5 CPU-minutes at tt, ss and ff (the sum of each point's printed CPU; the failed attempt at tt is not in it), in about 100 minutes of wall time for tt and ff and 86 for ss, the three corners side by side on 8 cores with one more ngspice run of another job for most of that time. At tt the operating point at run high failed at five points, and the sweep from low found it. Every figure is schematic.

| Corner | Target (GHz) | Band | Locked vtune, seven points (V) | Kvco, seven points (MHz/V) | Locked vtune, three points (V) | Kvco, three points (MHz/V) |
|---|---|---|---|---|---|---|
| tt | 2.925 | 5 | 0.599 | 236.0 | 0.599 | 210.6 |
| tt | 3.0 | 3 | 0.614 | 250.6 | 0.615 | 224.3 |
| tt | 3.075 | 1 | 0.596 | 269.9 | 0.595 | 241.3 |
| ss | 2.925 | 4 | 0.602 | 197.1 | 0.605 | 187.2 |
| ss | 3.0 | 2 | 0.567 | 212.8 | 0.567 | 204.9 |
| ss | 3.075 | 1 | 0.706 | 191.2 | 0.711 | 188.9 |
| ff | 2.925 | 6 | 0.618 | 239.8 | 0.616 | 205.7 |
| ff | 3.0 | 4 | 0.663 | 254.3 | 0.667 | 220.9 |
| ff | 3.075 | 2 | 0.689 | 269.1 | 0.696 | 236.9 |

The slopes between neighbouring points show the S at every corner, with its steepest part where the top varactor group's C-V step lies, and that step moves with the threshold: 0.50 to 0.60 V at tt (241 to 273 MHz/V), 0.39 to 0.48 V at ss (212 to 258) and 0.63 to 0.74 V at ff (240 to 270). So at ss the locks, at 0.57 to 0.71 V, sit past the steep part, and the seven points raise the gain at ss's locks by only 1 to 4 %, against 12 to 17 % at tt and ff. At ss the six cycles that a point reads fall in the span over which the held start leaves quadrature (section The held start at ss leaves quadrature), so the ss table reads an oscillator that is changing its mode; tt and ff were not read for phase.

Against the CI run's tuning points on commit c661400 (tests/cases/loop_tuning_points.csv), the tables' local quadratic at the secant's middle gives 256.6 MHz/V at tt, band 2, against the secant's 253.4 (0.988), 232.8 at ss, band 1, against 248.7 (1.068), and 267.6 at ff, band 2, against 263.2 (0.983), where the three-point tables read 7 to 13 % low.

### Budget and pump code

`make pump-code` fits the cube law to the Kvco at each band's locks in the three tables, from 2.925 to 3.075 GHz in 1 MHz steps (the note PFD, loop filter, hold switch and loop budget, section Pump code). `make budget-all` now stacks nine targets, N 23.4 to 24.6 in steps of 0.15, each at N 23.4 and 24.6, with Kvco from the quadratic through the three table points nearest the locked vtune. Both ran on commit 43914cd, with the filter, C(vtune) and pump DAC tables unchanged.

| Corner | Three points (ff1ec2d): -3 dB (MHz) | worst margin | Seven points (43914cd): -3 dB (MHz) | worst margin |
|---|---|---|---|---|
| tt | 1.538 to 1.856 | 60.3 deg | 1.601 to 1.991 | 59.1 deg |
| ss | 1.248 to 1.626 | 61.1 deg | 1.171 to 1.680 | 60.0 deg |
| ff | 1.532 to 1.736 | 61.0 deg | 1.709 to 2.027 | 59.7 deg |

Both are loop-formula figures. With the gain at the lock read right, tt and ff reach 1.991 and 2.027 MHz, over the row's 1.875 MHz, and ss keeps 4 % above 1.125 MHz. The cause is the spread between corners: at the same target ss Kvco runs 10 to 29 % below tt's (191 to 227 MHz/V against 236 to 270), and one table, addressed by the count alone, has to serve all three. The cube law's k is the geometric centre of the extreme ratios over every band's locks (216.8 MHz/V), which leaves Icp Kvco from -14.6 to +22.5 % of the target. The -3 dB points then span 1.171 to 2.027 MHz, a ratio of 1.73, against the row's 1.875 / 1.125 = 1.67, so no k puts every corner inside it. A code that follows the band's gain as well as its count (the band search counting at two vtunes) would take the corner spread out; it belongs to the logic, which is not built. Taking the extremes over the tables' whole span instead of the product's range, as the first run of this change did, set k to 198.5 MHz/V and Icp Kvco to -23.0 to +30.1 %.

## Settling run and model comparison

The settling run (`bqs/settle.py`, `loop_runs`) has refbuf, pfd, chargepump, loopfilter and bias as transistors from blocks/, the oscillator and the divider behavioural and fitted at the corner, and the modulator co-simulated at the run's NINT and FRAC. The model run (model/loop.sp) has the same fitted oscillator and divider, the pump's Icp and sink, the same reference and the same modulator sequence.

1. **Held run.** The fitted oscillator and divider run with vtune held at the fitted oscillator's root, which gives every divider edge of the locked loop and the buffer's delay for every edge. Its reference passes the settling run's two clean cycles before cycle 0 too, because refbuf's delay drifts by some ps while its coupling node settles after the input leaves mid supply (13 ps over 15 cycles at ss), so each edge's delay must be read after the same history. The held deck also carries the PFD, disabled, as refbuf's load, because the PFD's enable synchroniser and guard load ref and add about 14 ps to the buffer's delay at ss.
2. **Settling run.** C1, C2 and C3 start at that vtune through .ic, with no uic, and a bench switch holds the pump output there until the PFD is released, so the pump's sink does not drain the filter while the reference buffer passes its two clean cycles (design review, row 52). The run fails when vtune at the release is more than 2 mV from the preset. The reference edges are placed so that the mean lead over the run would be the locked lead, then moved 50 ps earlier, so the loop starts with a phase error. en rises 0.3 ns after the last clean reference edge, as the sequencer raises it, and the PFD takes it on the falling edge that follows, half a period before the first counted edge (design review, rows 51 and 54). The bench's hold opens there too. A 300 ps reference step comes at cycle 60, and the run ends after reference edge 120.
3. **Model run**, with the same reference edges.

The behavioural divider places its rising edges by the solver, not on time points, so the loop sees phase errors well under one time step (design review, row 71; Behavioural loop model, section Divider).

The loop phase error of a cycle is the divider edge less the reference edge at the PFD inputs, less the held run's value (the locked lead and the modulator's swing). The run fails when the first period after the release holds UP or DN high longer than twice the locked lead (or either rises before the first reference edge), when vtune moved more than 2 mV before the release, when the largest loop phase error over cycles 0 to 10 (with its sign, positive while the reference leads) lies outside +40 to +60 ps, when a reference edge does not have exactly one divider edge within half a period, when the loop phase error reaches 50 ps over cycles 50 to 59, or when the runs divide by different moduli.

| Figure | Definition | Run |
|---|---|---|
| freq_error_ppm | magnitude of the mean frequency error of ip - in over reference cycles 50 to 60 against the target (signed beside it as freq_error_signed_ppm); rows lock_tt and lock_corners | settling run |
| model_error_pct | largest difference between the two runs' loop phase errors over cycles 60 to 119, as a share of the 300 ps step; row model_agreement | model run against the settling run |
| release_up_ps, release_dn_ps | UP and DN high time in the first period after the PFD's release | settling run |
| release_vtune_move_mv, release_cp_move_mv | vtune and the pump output at the release less the preset | settling run |
| start_error_ps | largest loop phase error over cycles 0 to 10, signed | settling run |

`python3 -m bqs.settle --dir RUN --model-gain 0.5` runs the model again beside an earlier settling run with the loop gain scaled and prints its model_error_pct. `make settle CORNER=c NINT=n FRAC=f` runs the bench without the ten cycles.

## Ten cycles started in lock

### Runs

| Run | Length | PFD | Gives |
|---|---|---|---|
| Start, free and held | 8 ns each | disabled | the 17 `.ic` values |
| Tuning points | 14 reference cycles each, two side by side | disabled, pump output held | the secant |
| Check | 14 reference cycles, once or twice | disabled, pump output held | the 300 ppm gate, the fit's offset, the held start's drift and the divider's probe |
| Lock | a lead-in edge, then 3 + 10 reference cycles | en 0.3 ns after the lead-in edge, taken half a period before cycle 0 | the figures, read over cycles 3 to 13 |

The lock run starts at the tuning point with the filter's three nodes there, the pump output held until the PFD is released and the pump at the code of step 4. Its reference edges are placed so that their mean lead over the run is the locked lead, less the modulator's swing predicted from the check run's first kept edge at the target frequency. Cycle 0 pairs with the first predicted divider edge whose release, half a period before, comes after the dropped edge, so the PFD never sees that edge. The reference source leaves mid supply with a falling edge (a rising reference edge at the PFD) one period before cycle 0, en rises 0.3 ns after it, as the sequencer raises it, and the PFD takes en on the falling reference edge half a period before cycle 0. The lead-in edge needs 0.5 ns after the run's start, so cycle 0 moves one divider edge later when it would come sooner. The lock run applies the settling run's first-period check (UP and DN under twice the locked lead, neither rising before the first reference edge) and prints lock_release_up_ps, lock_release_dn_ps and lock_release_lead_ps.

### Figures

- cycles_freq_error_ppm is the magnitude of the mean frequency error of the differential output oip - oin over the ten cycles, against the target, with the signed value beside it. It is the stretch row lock_cycles_freq, which shows how well the fit predicts the transistor oscillator in the loop. Outputs that give no frequency fail the bench.
- count_errors counts the divider periods in the ten cycles whose number of cycles on the tank (ip - in) or on either output pair (oip - oin, oqp - oqn), interpolated at the divider's edges, differs from 16 plus the word on the divider's own inputs (pb0 to pb3, after the standard-cell buffers) 0.5 ns before the period's first edge. A period counts once however many of the three disagree, and a pair whose count is more than a quarter cycle from a whole number disagrees.
- correction_ratio is the least-squares slope of the pump's net charge per cycle against Icp times the phase error (divider edge less reference edge at the PFD inputs), over the ten cycles. The charge is the change of C1 v(n1) + C2 v(cpout) + C3 v(vtune) from half a period before each reference edge to half a period after, each end taken as its mean over one tank cycle. The varactors couple the tank's swing onto vtune, and read at an instant the two ends of a cycle differed by up to 38 mV at ss, about 40 fC on C3 (see Design failures, section Loop and model). C1, C2 and C3 are the filter netlist's `cap_cmim` instances charged by 1 uA for 1 ns in a small deck at the corner, plus its wire capacitors (200.1, 4.527 and 1.011 pF at tt, from the bench's own `filter_capacitance` on commit e42cd8d). The varactors' own charge on vtune is left out: their mean moves with mean vtune only, a few fC a cycle. Icp comes from the locked-lead run. A phase-error range under 20 ps leaves the slope undecided, and the run fails.
- power_mw is the mean supply power over the ten cycles.

The run folder holds `lock_cycles.csv` (phase error, charge and counts by cycle) and `lock_settling.csv` (the output's frequency error over each reference cycle from the start).

## make loop

`make loop CORNER=tt NINT=24 FRAC=0.371` (bqs/loop_run.py) runs the same steps up to the locked lead, then the whole deck from the tuning point for 40 reference cycles with the reference 50 ps from the locked lead, and prints the frequency error of its last ten cycles, its CPU time and the lock plot (`doc/plots/lock_CORNER.png`, redrawn by `make lock-plot`). It is not part of CI.

## Results

All figures below are schematic (transistors and kit passives, with the fitted behavioural oscillator and divider in the settling run), at NINT 24 and FRAC 0.371, from the loop bench at tt, ss and ff in the clean-clone CI run on commit 25cbcfa, except the rows marked c8a06ba, which come from the clean-clone CI run on commit c8a06ba (the PFD released as the sequencer releases it, after its rest and guard; the steps before the settling run gave the same figures there).

| Step | tt | ss | ff |
|---|---|---|---|
| Amplitude code, band | 8, band 2 | 12, band 1 | 6, band 2 |
| Tuning points (14 cycles) | -5300 ppm at 0.586 V, +4677 at 0.706 V | -7890 ppm at 0.4421 V, +1908 at 0.5621 V | -6156 ppm at 0.5137 V, +4211 at 0.6337 V |
| Secant (the fit's gain) | 253.3 MHz/V | 248.7 MHz/V | 263.2 MHz/V |
| Band fit at the secant's middle, secant over it (slope gate, 15 %) | 256.6 MHz/V, 0.987 | 232.9 MHz/V, 1.068 | 267.6 MHz/V, 0.983 |
| Check run (the 300 ppm gate) | +148.9 ppm at 0.6497 V | +147.0 ppm at 0.5387 V | -95.6 ppm at 0.5850 V |
| Check's tank error in each 20 ns | +1997, +430, +209, +99, +41 ppm | -1574, -2111, -589, +583, +860 ppm | +1936, +189, -55, -156, -191 ppm |
| Check's phase of Q relative to I in each 20 ns | -86.9, -88.9, -89.4, -89.5, -89.6 deg | -80.3, -64.4, -26.3, -0.9, +2.2 deg, **in phase** | -88.1, -89.7, -89.8, -89.9, -89.9 deg |
| Largest held node offset over the check's last 20 ns | 1.88 mV (mt) | 3.38 mV (v1in) | 1.51 mV (mt) |
| Count at vmid, pump code | 3034.2 MHz, 5 | 3054.6 MHz, 5 | 3057.9 MHz, 5 |
| Locked lead, Icp | 0.747 ns, 139.1 uA | 0.721 ns, 120.7 uA | 0.760 ns, 159.8 uA |
| Icp Kvco, run against budget (whole deck's table) | 35222 against 36317 uA MHz/V, 0.970 | 30030 against 27573, 1.089 | 42049 against 43282, 0.972 |
| C(vtune) at the lock | 1.94 pF | 1.98 pF | 2.34 pF |
| Held run's divider step | 0.011 ps | 0.008 ps | 0.007 ps |
| vtune's move before the release | -0.011 mV | -0.009 mV | -0.011 mV |
| First period after the release, UP and DN (c8a06ba) | 1094 and 200 ps | 1145 and 283 ps | 1063 and 148 ps |
| Ten cycles' first period, UP and DN (c8a06ba) | 950 and 201 ps | 1004 and 284 ps | 915 and 148 ps |
| Start error, largest of cycles 0 to 10 (c8a06ba) | +49.2 ps | +48.8 ps | +49.3 ps |
| freq_error_ppm, cycles 50 to 60 (c8a06ba) | 10.35 ppm (signed -10.35), **met** | 8.21 ppm (-8.21), **met** | 13.06 ppm (-13.06), **met** |
| model_error_pct, cycles 60 to 119 (c8a06ba) | 10.41 %, **met** | 12.91 %, **met** | 9.52 %, **met** |
| Ten cycles: count_errors | 0 over 9 periods, **met** | 0, **met** | 0, **met** |
| Ten cycles: correction_ratio (c8a06ba) | 0.927, **met** | 0.954, **met** | 0.892, **met** |
| Ten cycles: power_mw (c8a06ba) | 23.74 mW | 24.71 mW | 25.09 mW |
| Ten cycles: cycles_freq_error_ppm (stretch, c8a06ba) | 29.3, **met** | 324.3, **unmet** | 129.0, **unmet** |
| Bench CPU (c8a06ba) | 111.5 minutes | 92.5 minutes | 113.5 minutes |

The whole CI run on c8a06ba took 83 minutes 23 seconds of wall time and 458.3 CPU-minutes on 8 cores, against 50 minutes and 301.8 CPU-minutes on 25cbcfa. The loop bench's CPU rose by 36 to 43 minutes a corner, more than the held run's two added cycles and the PFD's added devices account for, and the cause was not looked into (pending: ci-time).

Against the clean-clone CI run on commit 623a365, the pump code is now 5 at every corner, from the pump-code table made on the seven-point gain tables (it was 6 at tt and ss), and the run's Icp Kvco lies within 3 % of the budget's at tt and ff and 9 % above it at ss, where the band fit reads the secant 6.8 % low (against 9 to 13 % above with the three-point tables). The settling run reads 7.4, 4.4 and 11.8 ppm where that run read 11.6, 8.4 and 11.8. The stretch row lock_cycles_freq reads 108.0 ppm at tt, over 100, where it read 94.5 at code 6: the ten cycles start from the same held start, whose tank still runs +430 to +41 ppm over the second to fifth 20 ns at tt, and the lower pump code takes that error out more slowly. At ss it reads 410.6 ppm, because the cores leave quadrature and lock in phase over the span (section The held start at ss leaves quadrature; pending: held-start-drift, qvco-inphase-ss). At tt and ff the phase stays within 3.1 deg of quadrature over the check run.

### Settling runs across N

`make settle` at the bottom of N, near an integer and at the top, outside CI. All are schematic, with the behavioural divider that places its edges and the pump code from the band's count. The tt runs are on commit d9502dc and the ss run on commit 615e45b.

| Run | N | Band, code | Check | Kvco | freq_error_ppm, cycles 50 to 60 | model_error_pct | Held run's divider step |
|---|---|---|---|---|---|---|---|
| `make settle CORNER=tt NINT=23 FRAC=0.4` | 23.4 | 5, 7 | -11.5 ppm at 0.6015 V | 237.8 MHz/V | +8.90 ppm | 7.16 % | 0.002 ps |
| `make settle CORNER=tt NINT=24 FRAC=0.02` | 24.02 | 3, 6 | +99.2 ppm at 0.6264 V | 247.9 MHz/V | -5.66 ppm | see below | 0.008 ps |
| `make settle CORNER=ss NINT=24 FRAC=0.6` | 24.6 | 1, 5 | +222.5 then -18.4 ppm at 0.6802 V | 181.3 MHz/V | +15.49 ppm | 7.10 % | 0.010 ps |

At ss and N 24.6 the same bench on d5f7d02, with the divider's edges on time points, read 88.3 ppm (design review, row 71). Near an integer the moduli are mostly 24, and the divider's probe and the settling run's held run took them from the modulator's count since its reset with no pattern to match (row 70). The ss run refined its check because the 100 ppm rule of that commit called for it; a check inside the 300 ppm gate now stands. The tt run at N 24.02 had not printed its model figure when these notes were written.

### Earlier runs at ss and ff

| Corner | Run | Tuning points | Check runs | Stopped at |
|---|---|---|---|---|
| ss | clean-clone CI run on commit 5f3711e | -6787 ppm at 0.4421 V, +2467 ppm at 0.5621 V | +842.1 ppm at 0.5301 V, -307.6 ppm at 0.5170 V | the 300 ppm gate |
| ss | `signoff sim ... loop --corner ss` on commit 1074f10, before the filter was resized | -7993 ppm at 0.4421 V, +1161 ppm at 0.5621 V | +1049.6 ppm at 0.5468 V, -1047.8 ppm at 0.5180 V | the 300 ppm gate |
| ff | clean-clone CI run on commit 5f3711e | -5681 ppm at 0.5137 V, +4708 ppm at 0.6337 V | none | the check run's operating point at 0.5793 V |
| ff | `signoff sim ... loop --corner ff` on commit 2a632cc | none | none | the first start run's operating point |

At ss the check runs of four cycles read from the second divider edge sat on a different part of the held start's climb than the tuning points, and at ff the whole deck's operating point converged for some runs and not for others until its search was bounded (see Design failures, section Loop and model).

### make loop at tt

`make loop CORNER=tt FRAC=0.371` on commit e285079, before the filter was resized, started the whole deck from its own tuning point (0.6444 V) with the reference 50 ps from the locked lead. The loop phase error fell from 51.6 ps to 15 ps by cycle 3 and then rose to about 100 ps by cycle 40 as the loop followed the held start's drift, with vtune rising about 3 mV. Over its last ten cycles the outputs ran -151 ppm, with count_errors 0 and 24.18 mW. The 40-cycle run took 32.2 CPU-minutes and the bench 47.2 in all. The code of that commit wrote the phase-error table without the start offset; the table was corrected by that offset (50 ps on every cycle) before the plot below was drawn, and later commits write it with the offset.

![lock transient at tt](plots/lock_tt.png)
