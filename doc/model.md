# Behavioural loop model

The model is the whole synthesiser loop in ngspice with a behavioural subcircuit for every analog block. Each model block has the same name and ports as the transistor block, in model/blocks/NAME.sp, so a top deck can take any block from blocks/ instead and keep the rest behavioural. The top deck is model/loop.sp, which bqs.model_loop fills in and runs. The loop filter is taken from blocks/loopfilter.sp as soon as that file exists (it is kit R and C), and from the ideal R C copy in model/blocks/loopfilter.sp until then.

## Loop gain

The open-loop gain is

G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N exp(-s Td)

with Kvco in Hz/V, Z(s) the transimpedance of the third-order passive filter from the pump node to vtune, and Td half a reference period (4 ns) for the sampling delay. The crossover is where |G| falls through 1, and the phase margin is read there. The bandwidth is the -3 dB point of the closed-loop transfer G/(1+G) from reference phase to output phase divided by N, and the peaking is its maximum above 0 dB. bqs/loop.py holds these measures, and its tests check them against the first plan's values (0.33 MHz, 42 degrees), the corrected plan (0.90 MHz, 61 degrees, 1.49 MHz, 1.4 dB) and a second-order loop whose -3 dB point is 1.32 times its crossover.

`make budget` takes Z(s) from an AC run of blocks/loopfilter.sp at the corner (1 kHz to 1 GHz, 200 points a decade), so kit resistors and capacitors enter through simulation. It prints the figures at 0.8, 1.0 and 1.2 times the loop gain. It fails while blocks/loopfilter.sp does not exist. Icp, Kvco, N and the delay are the planned values until the pump and qvco benches measure them (options --icp, --kvco, --n, --delay).

## Block models

| Block | Model | Parameters and their future source |
|---|---|---|
| qvco | model/vco.va (OpenVAF) in model/blocks/qvco.sp | band frequencies f0 to f7 at vcentre, kvco, kcurve, swing and common mode, start time. Fitted by the loop bench from the whole deck's own tuning point (Closed loop on transistors, section Whole-deck tuning point). C(vtune) as cv0, cv1 and cv2 (0 by default), from bqs.cvtune.fit of the corner's C(vtune) table |
| mmd | four XSPICE 2/3 cells, modulus 16 + p | gate 10 ps and flip-flop 20 ps delays, extra output delay (delay) and p latency (latency, 0 or 1, default 1). Fitted by bqs.settle from the mmd benches |
| pfd | two XSPICE flip-flops and a reset AND | 200 ps reset path (160 ps AND, 10 ps OR, 30 ps flip-flop). From the pfd bench |
| chargepump | B source | Icp 150 uA, sink 15 uA, each fading over the last 0.1 V to its rail. Fitted by bqs.settle from the locked lead |
| loopfilter | ideal R C, or the real block | R1 6.8 kohm, C1 130 pF, C2 5.5 pF, R3 14.5 kohm, C3 1 pF (11 MHz). Replaced by blocks/loopfilter.sp |
| refbuf | tanh limiter at vdd/2, no delay | none |
| quadbuf | four tanh limiters | none |
| bias | ideal voltages and currents, off with en | vmid, vlow, vhigh as planned, vb2 in 2 mV trim steps |
| quaddet | sign of the low-passed I by Q product, or vtune against vlow or vhigh | a stand-in only. The loop runs with it off |
| txwire | the block itself (plain R and C) | |

The modulator is rtl/mash111.sv co-simulated through d_cosim (build/cosim/mash111.so from `make cosim`), clocked by the divider output through an adc_bridge, with its p word through dac_bridges into the divider. `--fixed` replaces it by constant p sources for an integer N.

### Oscillator

The oscillator integrates its phase in cycles on an internal node and drives sines from it:

- d(phase)/dt = f(vtune, band), with f = f_band + kvco (vtune - vcentre) + kcurve (vtune - vcentre)^2
- I = vcm +- A cos(2 pi phase), Q = vcm +- A sin(2 pi phase), so I leads Q by 90 degrees
- the vtune pin draws d/dt of the charge cv0 x + cv1 x^2 / 2 + cv2 x^3 / 3, with x = vtune - vcentre, so C(vtune) = cv0 + cv1 x + cv2 x^2

The band code is band0 + 2 band1 + 4 band2, and a set bit switches capacitance in, so f0 is the highest band. The defaults span 2.80 to 3.28 GHz over the 0.30 to 0.90 V window at 140 MHz/V, with band centres 56.6 MHz apart (33 % overlap).

We did not use the quadrature harmonic oscillator (dx/dt = -w y, dy/dt = w x with amplitude control) because trapezoidal integration shortens the period of any resonator by about (w h)^2/12. An ideal LC tank at 3.00 GHz run with trap at 50 and 200 steps a cycle (one ngspice run, not kept) came out 1314 and 81 ppm low. A phase integrator has no such error, since trap integrates a slowly varying frequency exactly. Note that the same error applies to the transistor QVCO: its f(vtune) table must be taken at the same maximum step as the loop it presets, or the preset vtune is off by about 1300 ppm (some 28 mV) at 50 steps a cycle.

The phase node carries a leak of 1e-3 per second besides its integrator, and the frequency term is multiplied by the oscillator's run input. While run is low the node's DC solution is zero, so every deck has an operating point with I at its positive peak, and no run uses uic. Over a microsecond the leak moves the phase by less than 1e-6 cycles. model/blocks/qvco.sp drives run from 0 to vdd in 20 ps at its parameter start (0.1 ns unless the deck gives one). The deck holds C1, C2 and C3 at the preset vtune with .ic, which ngspice applies during the operating point, so the kit capacitors' internal nodes start consistent with it. With uic they started at 0 V and the run stopped in its pre-run. OpenVAF's analysis() and $abstime were tried earlier for pinning the phase during the operating point, and neither gave a usable operating point in ngspice.

The oscillator's .model card (bqs_vco_model) is written by the deck, so one run can carry the parameters fitted at its corner. model/loop.sp gives the file's defaults when bqs.model_loop fills it.

## Start near lock

The run starts with the band and vtune of bqs.presets for the target, and the reference placed 100 ps from the locked lead (Isink/Icp times 8 ns plus the PFD reset skew, 0.80 ns for the model, whose flip-flops reset together). The reference phase is found as follows, and the transistor loop can use the same steps:

1. A pre-run of 8 reference cycles with the PFD disabled gives the divider's edge times. The first edge comes from the flip-flops' start state and is dropped.
2. The moduli between the remaining edges are rounded to whole oscillator cycles and aligned with bqs.mash.p_sequence (p holds 8 while the modulator is in reset). A pre-run period that is not within 0.2 of a whole cycle fails the run.
3. Later divider edges are predicted from the first kept edge and the aligned moduli at the target frequency. The pre-run's own later edges are not used, because with the loop open the sink's 15 uA flows through R1 and pulls vtune down by up to 0.1 V.
4. The reference edge k is placed at t0 + k 8 ns with t0 chosen so that the mean of predicted divider edge minus reference edge over the run equals the locked lead plus the offset. The PFD is enabled half a period before reference edge 0, so its first comparison is with the first kept divider edge.

The reference source is a PWL whose rising ramp has its corner 1 mV above vdd/2 at the edge time, so the PFD's adc_bridge sees the edge exactly there and not up to a step later.

## Results at tt, FRAC 0.371

Every figure below is from the behavioural model (no transistor block), with N = 24 + 24314/65536 = 24.371002 (3.046375 GHz), band 3 and vtune 0.4434 V from the model's own table, a 300 ps reference delay at cycle 35, trap and 50 steps an oscillator cycle (6.57 ps). The frequency error is that of the mean frequency of I over a ten-cycle window against the target. The phase error is the divider edge minus the reference edge at the PFD inputs, positive while the reference leads, written per cycle to phase_error.csv. That file also gives the error less the modulator's own swing and less the locked lead, which shows the loop's settling.

| Start from the locked lead | Run folder (build/model/) | Error, cycles 25 to 35 | First window under 100 ppm, 200-cycle run |
|---|---|---|---|
| +100 ps | loop-tt-0.371-o100 | +333 ppm | cycles 47 to 57 (long-tt-0.371-o100) |
| 0 | loop-tt-0.371-o0 | +52 ppm | |
| -100 ps | loop-tt-0.371-o-100 | -228 ppm | cycles 38 to 48 (long-tt-0.371-o-100) |
| +25 ps | loop-tt-0.371-o25 | +122 ppm | |
| +100 ps, N 24 fixed | loop-tt-24-fixed-o100 | +342 ppm | |
| +100 ps, 200 steps a cycle | loop-tt-0.371-o100-fine | +331 ppm | |

- A 100 ps start does not give the 100 ppm in cycles 25 to 35 that the fix of finding 6 in the design review of the plan expected. The loop removes the offset with a time constant of about 25 cycles (100 ps falls to 37 ps by cycle 25 and 12 ps by cycle 34), and the frequency error over a window is the slope of that phase, about 3 ppm per ps of start offset.
- The result is not symmetric in the sign of the start. With no offset the window still reads +52 ppm, and the model's locked phase settles 10 to 17 ps below 0.80 ns before creeping back over the zero's slow tail (R1 C1 = 0.88 us). Interpolating between these runs, a start between about -50 and +15 ps would meet 100 ppm in this model. Once under 100 ppm, the 200-cycle runs stay under it (largest later windows +31 and +33 ppm).
- The fixed modulus gives the same error as the modulator, so the window's error comes from the loop's settling and not from MASH quantisation. Four times as many steps changes it by 2 ppm.
- After the 300 ps step the error less swing falls to about -290 ps and is back to -41 ps at cycle 69 (+100 ps start).
- The main 70-cycle run takes 17 to 21 s of CPU, the pre-run about 2 s, and the 200-cycle runs 45 s.

Loop budget with the model's ideal filter (build/model/budget-tt-modelfilter, `python3 -m bqs.loop --filter model/blocks/loopfilter.sp`), planned Icp, Kvco, N 24 and 4 ns:

| Loop gain | Crossover MHz | Phase margin deg | -3 dB MHz | Peaking dB |
|---|---|---|---|---|
| 0.8 | 0.727 | 60.4 | 1.169 | 1.61 |
| 1.0 | 0.890 | 59.5 | 1.488 | 1.41 |
| 1.2 | 1.050 | 57.9 | 1.812 | 1.28 |

The margin at +20 % is 57.9 degrees, below the plan's 59, because C3 loads C2 here. The real filter's R3 and C3 will set this.

## Fit at a corner

bqs.settle fits the model at a corner from the loop bench's own runs, and the settling run uses the same oscillator and divider (see Closed loop on transistors, section Settling run and model comparison).

| Parameter | Source |
|---|---|
| f_band, kvco, kcurve of the loop's band, vcentre 0.60 V | quadratic through the settled tuning run's plateaus at 0.45, 0.60 and 0.75 V |
| f of the other bands | the corner's band table at 0.60 V, moved by the fitted band's shift from it |
| amplitude, vcm | peak and mean of ip at the end of the first plateau |
| icp, isink of the pump | Icp from the slope of the locked-lead run, sink Icp times the locked lead over 8 ns, since the model's flip-flops reset together |
| divider delay | the mmd bench's delay from the input's rising zero crossing to out at modulus 24, less the model's own delay under the same drive, modulo one input period |
| divider latency | two mmd_ptiming runs: modulus 23 held, then 23 to 24 changed 3 ns after an out edge. One cycle at tt |

The mmd bench's periods for moduli 16, 20, 24, 28 and 31 must be whole input cycles, otherwise the fit fails. Only the chosen band is measured at the corner. The divider's delay only moves every divider edge alike, so the reference placement takes it up, and it matters for the model only through the loop delay.

## Not yet done

- The fitted model has been run at tt only (see Closed loop on transistors, section Settling run and model comparison). make model still runs the file's default parameters.
- The model's step response has not been compared with the linear loop of bqs/loop.py.
- Only tt was run.
