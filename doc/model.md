# Behavioural loop model

The model is the synthesiser loop in ngspice with a behavioural subcircuit for every block but the loop filter, which is the kit's own. Each model block has the same name and ports as its transistor block and sits in model/blocks/NAME.sp, so a deck can take any block from blocks/ instead. The oscillator is Verilog-A (model/vco.va), built by OpenVAF into build/model/vco.osdi, and the modulator is rtl/mash111.sv co-simulated through d_cosim (build/cosim/mash111.so).

The deck is the template model/loop.sp. Two programs fill it:

- `bqs.model_loop` for `make model` and `make model-long`, with the parameters that the model files give by default;
- `bqs.settle` for the model run beside the loop bench's settling run, with the oscillator, pump and divider fitted at the corner.

## Deck

model/loop.sp holds the supply, the bias stand-in with en high and trim code 16, the band code, the reference source through 50 ohm into refbuf, then pfd, chargepump, loopfilter, qvco and mmd, the modulator, quadbuf with a txwire on each output, and quaddet with its enable low. The hold switch is open. The dummy CML cell on the Q core is not modelled, so its bias current goes into a 6 kohm stand-in load.

The filter's three nodes (cp, n1 and vtune) start at the preset vtune through `.ic`, which ngspice applies during the operating point, so the kit capacitors' internal nodes start consistent with it. No run uses uic. Integration is trap with a maximum step of one fiftieth of the target period (6.57 ps at 3.046 GHz), and the run writes ip, in, ref, div, vtune, up and dn.

| Field | `bqs.model_loop` (make model) | `bqs.settle` (model run) |
|---|---|---|
| oscillator card | `.model bqs_vco_model bqs_vco`, the file's defaults | fitted at the corner (section Fit at a corner) |
| pump | icp 150 uA, isink 15 uA | Icp from the locked-lead run, sink Icp x locked lead / 8 ns |
| divider | the subcircuit's defaults | fitted delay and p latency |
| band and vtune | the band nearest the window centre in the file's default table | the fitted band and the fitted oscillator's root |
| reference edges | placed from a pre-run (section make model) | the settling run's edges at the PFD inputs |
| PFD enable | half a period before reference edge 0 | high from the start |
| oscillator start | 0.1 ns | the settling run's start |
| modulator | mash111 at NINT and FRAC, or fixed p with `--fixed` | mash111 at the run's NINT and FRAC |

## Block models

| Block | Model | Parameters |
|---|---|---|
| qvco | model/vco.va in model/blocks/qvco.sp (section Oscillator) | band frequencies f0 to f7 at vcentre, kvco, kcurve, cv0 to cv2, amplitude and vcm, and the instance's start time |
| mmd | behavioural 2/3 cells (section Divider) | delay and latency |
| pfd | two XSPICE flip-flops reset together through an AND | 200 ps reset path (160 ps AND, 10 ps OR, 30 ps flip-flop), not fitted |
| chargepump | B source | icp and isink, each fading over the last 0.1 V before its rail |
| loopfilter | blocks/loopfilter.sp, kit rppd and cap_cmim at the corner with its hold switch | from the netlist |
| refbuf | tanh limiter at vdd/2, no delay | none |
| quadbuf | four tanh limiters | none |
| bias | ideal sources, on while en is high | vmid vdd/2, vlow 0.3 V, vhigh vdd - 0.3 V, vb3 0.45 V, vb2 0.45 V + 2 mV x (code - 15.5), 50 uA into iref_cp, 100 uA into itail, 120 uA into iqbuf and 130 uA into idiv and idum |
| quaddet | stand-in: sign of the low-passed I by Q product, or vtune against vlow or vhigh | off in every run |
| txwire | the block itself (R and C) | none |

model/blocks/loopfilter.sp is an ideal R C copy at the first plan's values (6.8 kohm, 130 pF, 5.5 pF, 14.5 kohm, 1 pF). It is included only where blocks/loopfilter.sp is missing, so no run uses it now.

### Oscillator

The oscillator integrates its phase in cycles on an internal node and drives sines from it:

- d(phase)/dt = f(vtune, band), with f = f_band + kvco (vtune - vcentre) + kcurve (vtune - vcentre)^2
- I = vcm +- A cos(2 pi phase), Q = vcm +- A sin(2 pi phase), so I leads Q by 90 degrees
- the vtune pin draws d/dt of the charge cv0 x + cv1 x^2 / 2 + cv2 x^3 / 3, with x = vtune - vcentre, so C(vtune) = cv0 + cv1 x + cv2 x^2

The band code is band0 + 2 band1 + 4 band2, and a set bit switches capacitance in, so f0 is the highest band. The file's defaults span 2.80 to 3.28 GHz over the 0.30 to 0.90 V window at 140 MHz/V, with band centres 56.6 MHz apart, no curvature, no load on vtune and 0.3 V of amplitude about 0.9 V. They are a planning stand-in, not a fit.

We did not use a quadrature harmonic oscillator (dx/dt = -w y, dy/dt = w x with amplitude control), because trap shortens the period of any resonator by about (w h)^2/12. An ideal LC tank at 3.00 GHz run with trap at 50 and 200 steps a cycle (one ngspice run, not kept) came out 1314 and 81 ppm low. A phase integrator has no such error, since trap integrates a slowly varying frequency exactly. The transistor oscillator does carry it, so a frequency that a run relies on is read in a deck with the same step options (design review, row 37).

The phase node carries a leak of 1e-3 per second besides its integrator, and the frequency term is multiplied by the oscillator's run input. While run is low the node's DC solution is zero, so every deck has an operating point with I at its positive peak. Over a microsecond the leak moves the phase by less than 1e-6 cycles. model/blocks/qvco.sp drives run from 0 to vdd in 20 ps at its parameter start. OpenVAF's analysis() and $abstime were tried for pinning the phase during the operating point, and neither gave a usable operating point in ngspice.

### Divider

The behavioural divider (model/blocks/mmd.sp) counts the moduli in four XSPICE 2/3 cells and places its rising output edge in analog, so that the solver resolves it. Its ports are those of the transistor divider plus the Q inputs (qp, qn), because it builds a copy of the input turned by its fitted delay, cos(theta - 2 pi fin delay), from I and Q. The cells count the falling crossings of that copy, and the rising output edge is a steep tanh of it (about 3 ps wide), gated by the last cell and then held high by a flip-flop on the next rising crossing. The falling edge still moves in whole time steps, which does no harm because the PFD and the modulator use the rising edge only. A 100 fF load on the output makes the solver put time points on the edge, which it stepped across without one (see Design failures, section Loop and model).

- fin must be the run's own input frequency, since the delay is applied as a phase at fin. The run's frequency lies within a few hundred ppm of it, which moves the edge well under 0.1 ps.
- With the oscillator 30 ppm off, the edges drift 0.240 ps a period against an 8 ns grid, with no step between periods over 0.25 ps (tests/test_divider_model.py). The adc_bridge-timed output that it replaces stepped 5.05 ps in the same run (its planted bug, tests/cases/mmd_bug_bridge_edge.patch).
- delay is the whole input-to-output delay, fitted so that the model's delay matches the mmd bench's at the corner, and latency is 0 or 1 as two mmd_ptiming runs read it (1 at ss, loop bench on commit ab9fdc5). With latency 1 the word is registered just after the rising output edge and sets the next period.

## make model

`make model` runs `bqs.model_loop` for 70 reference cycles with the reference MODEL_OFFSET ps (100 by default) further ahead of the divider than the locked lead and a 300 ps reference step at cycle 35. `make model-long` runs 200 cycles with no step. The start is placed as follows:

1. The target is (NINT + FRAC) x 125 MHz with FRAC rounded to 16 bits, and the band and vtune come from the file's default table.
2. The locked lead is Isink/Icp x 8 ns, 0.80 ns, since the model's flip-flops reset together.
3. A pre-run of 8 reference cycles with the PFD disabled gives the divider's edges. The first comes from the flip-flops' start state and is dropped. The periods between the rest are rounded to whole oscillator cycles (the run fails when one is more than 0.2 off).
4. The modulator is clocked by every divider edge after its reset's release at 1.05 ns and holds p at 8 until the first, and a period divides by the word on the divider's inputs at its first edge. So the moduli from any edge on follow from the number of edges between the release and it (model_loop.moduli_from_reset), with no pattern to match, and the pre-run's periods must equal them or the run fails. This holds at an integer N and near one (design review, row 70).
5. Later divider edges are predicted from the first kept edge and those moduli at the target frequency, because the open loop droops as the sink drains the filter through R1.
6. Reference edge k is placed at t0 + k x 8 ns, with t0 such that the mean predicted lead over the run is the locked lead plus the offset. The PFD is enabled half a period before reference edge 0.

The reference is a PWL source whose rising ramp has its corner 1 mV above vdd/2 at the edge time, so the PFD's input bridge sees the edge there and not up to a step later.

The run prints the frequency error of I over each ten-cycle window against the target, and writes phase_error.csv with the phase error of each cycle (divider edge less reference edge at the PFD inputs, positive while the reference leads), and the same less the modulator's swing and the locked lead. It also prints the window of cycles 25 to 35 and, after a step, the largest and the last loop phase error. These windows are those of the first plan, and the lock rows now read the settling run over cycles 50 to 60 (the note Closed loop on transistors, section Settling run and model comparison).

## Results

Model figures on commit d5f7d02, from `python3 -m bqs.model_loop` with the arguments of `make model` and `make model-long MODEL_OFFSET=50` and the run folders outside the tree (not kept). FRAC is 0.371, so N is 24.371002 (3.046375 GHz), and the file's defaults put band 3 at 0.4434 V at every corner. Only the filter follows the corner here.

| Run | Corner | 25 to 35 | 30 to 40 | 40 to 50 | 50 to 60 | CPU, main run |
|---|---|---|---|---|---|---|
| make model, start +100 ps, step at cycle 35 | tt | +249.0 ppm | | | | 23.9 s |
| make model-long, start +50 ps | tt | +137.1 ppm | +110.4 ppm | +84.9 ppm | +44.8 ppm | 69.0 s |
| make model-long, start +50 ps | ss | +146.9 ppm | +113.9 ppm | +82.9 ppm | +38.5 ppm | 74.1 s |
| make model-long, start +50 ps | ff | +129.0 ppm | +108.8 ppm | +86.3 ppm | +51.0 ppm | 76.5 s |

- R1 C1 is 0.94 us, about 117 reference cycles, so a start error leaves a slow tail. With a 50 ps start every window from cycles 37 to 47 on reads under 100 ppm (98.75 ppm at most, at ff).
- After the 300 ps step the loop phase error, less swing and lead, is -274.2 ps at cycle 35 and -85.2 ps at cycle 69.
- The pre-run takes 2.7 to 4.1 CPU-seconds.

## Loop formula

The linear loop of bqs/loop.py, which `make budget` uses, takes the open-loop gain as

G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N exp(-s Td)

with Kvco in Hz/V, Z(s) the transimpedance from the pump node to vtune and Td half a reference period (4 ns) for the sampling delay. The crossover is where |G| falls through 1, and the phase margin is read there. The bandwidth is the -3 dB point of the closed-loop transfer G/(1+G) from reference phase to output phase divided by N, and the peaking is its maximum above 0 dB. The tests hold these measures against the first plan's values (0.33 MHz, 42 degrees), the corrected plan (0.90 MHz, 61 degrees, 1.49 MHz, 1.4 dB) and a second-order loop whose -3 dB point is 1.32 times its crossover. How `make budget` stacks the measured terms is in the note PFD, loop filter, hold switch and loop budget, section Loop budget.

## Fit at a corner

The loop bench fits the oscillator, the pump and the divider at its corner, and `bqs.settle` writes them into both the settling run and the model run (the note Closed loop on transistors, section Tuning point).

| Parameter | Source |
|---|---|
| f of the chosen band and kvco about vcentre | a line: kvco is the secant through the whole deck's two tuning points (the table's vtune less and plus 0.06 V), f is the last check run's frequency and vcentre its vtune; kcurve is 0 |
| f of the other bands | the corner's band table at vcentre, moved by the fitted band's shift from it |
| amplitude, vcm | half the swing and the mid-level of ip over the check run's last 3 ns |
| cv0, cv1, cv2 | quadratic about vcentre through C(vtune) measured by the loop bench itself at the run's band and amplitude code (bqs/cvtune.py, seven points over the window) |
| icp, isink | Icp from the slope of pump charge against lead in the locked-lead run at the tuning point, and the sink Icp x locked lead / 8 ns |
| delay, latency, fin | fitted to the mmd bench and two mmd_ptiming runs at the corner; fin is the target frequency |

The settling run and the model start at the fitted oscillator's root, which must lie inside the tuning window. A check run sets the offset alone, because the slope between two runs a few mV apart is their reading noise: at ss the quadratic through a check 0.3 mV from a tuning point gave 337 MHz/V against the secant's 240 (design review, row 64).

## Model run beside the settling run

`bqs.settle` runs the model with the settling run's reference edges, which are the edges at the PFD inputs because the model's refbuf has no delay. Its expected error per cycle is the held run's (the locked lead and the modulator's swing), and its loop phase error is the phase error less that. The run fails on a cycle slip or when its moduli differ from the held run's. model_error_pct is the largest difference between the two runs' loop phase errors over cycles 60 to 119, as a share of the 300 ps step.

`python3 -m bqs.settle --dir RUN --model-gain G` runs the model again beside an earlier settling run with both pump currents scaled by G.

## Not yet done

- `make model` still runs the file's defaults, not a fit, and the model bench that fits every band is not built (make-model-fit in the pending list).
- The model's step response has not been compared with the linear loop of bqs/loop.py.
