# Design failures

Each failure met while building the first loop, with its cause and its fix. Figures are schematic figures at tt unless a line says otherwise.

## Oscillator

- **Coil read 0.67 nH, not 2 nH.** The mutual inductance of the two halves was oriented backwards, so the halves cancelled. One half's node order was reversed.
- **Cores did not start with the gate bias at 0.5 V.** The tail node sat at 20 to 40 mV with the mirror in triode, and the pair's gm was below the tank loss. The gate bias is 0.65 V and the pairs are 160 um wide. The bias string was moved to put vb3 at 0.65 V.
- **First runs oscillated at 5.2 GHz.** The device capacitance on the tank nodes had been overestimated. 1.7 pF of fixed MIM was added per node.
- **The two cores locked in phase (0 or 180 degrees).** The second harmonic of both cores' current flows through the shared centre tap and coupled them, and the in-phase coupling devices barely conduct at this amplitude. 55 pF of MOS decoupling on the tap and a weak cross-coupled pair in each core fixed it.
- **The Q-leading mode was stable with a plain cross pair.** It persisted at 2.977 GHz against 3.094 GHz for the right mode. 1.6 kohm gate resistors on the cross pairs make the wrong mode decay, and a full-amplitude wrong start now flips to I leading.
- **Start-up time read up to two cycles late.** The measure took each cycle's end time instead of its peak time. A known-answer unit test caught it.
- **The trim sensitivity is 0.055 degrees per mV of vb2 - vb3, not the reference letter's tenths of a degree.** The first bias string had a 0.6 mV step. The string step is now 9.5 mV, so 0.52 degrees a code holds, and vb2 spans 0.50 to 0.79 V.

## Buffers and gm/ID tables

- **gm/ID deck had dead gates.** An off-by-one in the instance index left both devices' gates undriven, so every row was at VGS = 0. The zero-current check caught it.
- **Device operating values did not follow a DC sweep.** `@m[gm]` kept stale values inside the sweep. The table is now made by an alter and op loop.
- **Bench nodes named `in` and `sin` could not be read.** Both clash with ngspice's expression syntax. They were renamed.
- **First quadrature buffer had 62 % duty and a 0.11 V low level at the wire end.** The first inverter's threshold was too high and the driver too weak. The first inverter, second inverter and driver were resized, which gives 49.6 % duty.
- **Multi-finger devices first carried one-finger junction areas.** Every as, ad, ps and pd was recomputed with the kit's finger formula.

## Divider path and modulator

- **`.param nint` read as 0.** `nint` is an ngspice built-in function. The parameter is `nint_word`.
- **"Timestep too small" on the supply branch.** XSPICE events through dac_bridge force tiny steps, and with standard cells on an ideal rail the solver failed. The benches now give the rail a package resistance and decoupling.
- **p stayed at 0 with `irreversible=0` on d_cosim.** The model is then never stepped. d_cosim keeps its default.
- **vlnggen wrote a hidden `.so`.** It names its output after a `.v` source, and the sources are `.sv`. The make recipe renames it.
- **wrdata rows repeated a time.** XSPICE breakpoints give equal times at print precision. The reader accepts equal times and rejects only a step back.

## Phase detector, pump and filter

- **PFD reset pulse was 855 ps.** A weak inverter and 75 fF in a reset loop that is already five gates long. The reset gates are driven straight from nand(nand(up, dn), en), which gives about 200 ps.
- **Locked lead 0.72 ns instead of about 0.79 ns.** upb came one inverter after up (43 ps of steering skew), and switching kicked vbp by 16 mV. Matching pass gates on up and dn and 0.5 pF on each cascode gate bring the kick to 2.4 mV and the lead to 0.748 ns.
- **The replica loop rang near 10 MHz.** Extra capacitance on vbp pulled its second pole below the Miller crossover. A 2 pF Miller capacitor with a 1.8 kohm nulling resistor leaves about 30 % overshoot.

## Bias and quadrature detector

- **The standard XOR cell was too slow.** `sg13g2_xor2_1` does not swing fully at 6 GHz, and its mean moved about 5 times the ideal slope with a large offset. Pass-gate XORs driven by full-swing complementary buffers replace it.
- **The input buffers did not swing fully at 3 GHz.** Two more inverters (`inv_1`, then `inv_2`) follow the self-biased one.
- **An input buffer stuck high.** An NMOS-only feedback device rectified the 3 GHz swing. A transmission gate replaces it.
- **`.ic` on the detector filters had no effect with `uic`.** The cap_cmim internal node started at 0 V and pulled them down through its 55 mohm. The bench runs without `uic`.
- **The charge-pump reference amplifier had positive feedback.** The pair's drains were swapped. Its 8 mV offset fell to about 1 mV with 4 um long load devices.
- **Window decisions were wrong in the detector bench.** vtune was driven through 10 kohm into 1.4 pF and fell short of each level. It is driven through 1 kohm.

## Loop and model

- **Trap integration slows a resonator.** An ideal 3.00 GHz LC tank ran 1314 ppm slow at 50 steps a cycle and 81 ppm slow at 200. The oscillator model integrates its phase, and the loop bench takes the tuning point at the loop run's own time step.
- **The OSDI oscillator phase had no operating point.** The model runs start with `uic` and `.ic` on the phase and the filter.
- **The open-loop pre-run droops.** The 15 uA sink pulls vtune down 53 mV in 47 ns while the PFD is disabled. Only the first kept divider edge is taken from the pre-run, and the rest are predicted from the modulator's sequence.
- **A start 100 ps from the locked lead does not settle in 25 cycles.** The model gives +333 ppm (start 100 ps early) and -228 ppm (100 ps late) over cycles 25 to 35, against the 100 ppm of the lock row. The start offset decays with a time constant of about 25 reference cycles (the 0.9 MHz crossover), and the window error is about 3 ppm for each ps of start offset. Over cycles 50 to 60 the late start reads -43 ppm (model, `make model-long MODEL_OFFSET=-100`). Lock is therefore read over cycles 50 to 60, with the 300 ps step at cycle 60, and the loop starts 100 ps late.
- **The transistor loop was slow in ngspice.** With the sparse solver a 6 ns slice of the loaded oscillator took 72 s of CPU, 47 s with KLU. The loop decks' transients use KLU (no .noise analysis runs in them).
- **lock_tt missed on transistors: 291 ppm over cycles 50 to 60 at tt.** The run started 96 ps late as planned, but the oscillator ran about 850 ppm fast for the first 15 cycles and vtune fell from the 0.626 V preset to 0.579 V by cycle 56 while the phase error grew to -300 ps. So at the same vtune the oscillator in the loop runs about 7 MHz faster than in the 36 ns tuning run that set the preset. A 160 ns run of the same tuning deck held at 0.626 V (a one-off script, not kept) shows why: vb2 rises from its 0.647 V operating point to 0.697 V within about 40 ns once the cores oscillate, because the trim string's tap cannot hold the Class-C gate bias against the gates' swing, and the varactor bias nodes keep settling after that (v1ip falls from 1.29 to 1.20 V over 150 ns). The frequency at 0.626 V is 3.0498 GHz at 20 ns, 3.0488 GHz at 40 ns and still rising at 3.0508 GHz at 150 ns, against 3.0464 GHz intended. The fix is at the cause: a low-impedance vb2 and vb3 (a buffer after the string, which the trim also needs, since a 50 mV shift dwarfs its 9.5 mV step) and shorter varactor bias time constants, then a tuning run long enough to see the settled oscillator. The run is CI's `signoff run` of the loop bench at tt, 76 CPU-minutes. lock_tt stays pending with this figure.
- **The loop bench printed the signed frequency error.** signoff judges a lone maximum on the figure as printed, so a large negative error would read as met. freq_error_ppm is now the magnitude, and the signed value is printed beside it as freq_error_signed_ppm.
- **The behavioural loop stopped starting.** After the bias block gained its idum output, the model loop left that current source unloaded and the pre-run failed with "timestep too small". A stand-in load fixed that, but the run still stops: with `uic` the internal nodes of the loop filter's kit capacitors start at 0 V, so vtune starts near 0 V instead of the preset. It is listed as make-model-start.
