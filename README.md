# bitquadsynth

bitquadsynth is a 2.925 to 3.075 GHz fractional-N frequency synthesiser on IHP SG13G2 (1.2 V, -40 to 125 C). It makes the quadrature forwarded clock of a die-to-die link: I and Q leave an in-phase-coupled Class-C quadrature LC VCO at the line rate, with no divide-by-two, and a 16-bit MASH 1-1-1 lets the rate track the host's 125 MHz reference. The two cores are coupled in phase by eight small source followers, each core has its own centre tap, and the amplitude is regulated near 0.5 V single-ended by a 4-bit tail code and a peak detector, so the coupling devices conduct and the cores stay in Class-C at every corner. A small cross pair sets the I-leading sequence at start-up and is then released. The quadrature error is to be trimmed at start-up through the gate bias of one core (the detector and bias DAC exist, the trim logic does not yet).

```
REF_IN -> refbuf -> pfd -> chargepump -> loopfilter --vtune--> qvco (two Class-C cores, eight coupling devices, coils outside)
                     ^                                          |  I, Q
                     | div                                      +--> quadbuf --> txwire x4 --> transmitter
                    mmd (CML 2/3, CML-to-CMOS, 3 TSPC 2/3) <-I--+
                     ^ p[3:0]                                   +--> quaddet --> trim SAR (logic)
                    mash111 (logic, clocked by div)        bias: beta multiplier, trim string DAC (vb2, vb3), Icp reference
```

## Results

Every figure names the run that made it and where it comes from. Only `signoff run` signs anything off, and it does not yet. "qvco run" below is the qvco bench at tt, ss and ff inside the clean-clone CI run on commit e483ab3, "band run" is `make tuning-bands` on commit d575af4, whose varactor taps fall with temperature, "drift run" is the steps of `make drift` on the same oscillator, "loop run" is the loop bench at tt, ss and ff in the clean-clone CI run on commit 1297511, "count run" is the mmd count bench (`signoff sim ... mmd`) at each corner on commit 9d74a35 (0d35d20 at ff), and "budget" is `make budget-all` on the resized filter with the oscillator's measured C(vtune) (commit e42cd8d).

The lock rows are judged by the specification's two runs (see the note Closed loop on transistors): the settling run, with the reference buffer, PFD, pump, filter and bias as transistors around an oscillator and divider fitted at the corner from the whole transistor deck, started 50 ps from the locked lead; and ten cycles of the whole transistor deck started in lock at its own tuning point.

| Row | Limit | Figure | Run, source |
|---|---|---|---|
| band_low, lowest frequency of the lowest band | 2.925 GHz or lower | 2.809 (tt), 2.781 (ss), 2.841 GHz (ff), **met** | band run, schematic |
| band_high, highest frequency of the highest band | 3.075 GHz or higher | 3.195 (tt), 3.160 (ss), 3.220 GHz (ff), **met** | band run, schematic |
| band_overlap, smallest overlap of adjacent bands | 25 % or more | 70.3 (tt), 56.0 (ss), 76.9 % (ff), **met** | band run, schematic |
| power at tt | 40 mW | 24.18 mW, **met** | loop run, ten cycles of the whole transistor deck, schematic |
| lock_tt, settling run over cycles 50 to 60 | 100 ppm | 38.8 ppm at tt, **met** | loop run, settling run, schematic transistors and fitted blocks |
| lock_corners | 100 ppm at every corner | 38.8 (tt), 63.1 (ss), 30.2 ppm (ff), **met** | loop run, settling run |
| lock_count, over the tank and both output pairs | 0 | 0 over 9 divider periods at tt, ss and ff, **met** | loop run, ten cycles, schematic |
| lock_correction | 0.7 to 1.4 | 0.946 (tt), 0.981 (ss), 0.841 (ff), **met** | loop run, ten cycles, schematic |
| lock_cycles_freq (stretch) | 100 ppm | 234.9 (tt), 1932.1 (ss), 264.6 ppm (ff), **unmet** | loop run, ten cycles, schematic |
| model_agreement | 20 % | 5.89 (tt), 7.70 (ss), 6.43 % (ff), **met** | loop run, model against the settling run |
| bandwidth, phase_margin (loop formula, not yet the model bench) | 1.125 to 1.875 MHz, 55 deg | 1.512 to 1.733 (tt), 1.222 to 1.603 (ss), 1.517 to 1.713 MHz (ff), 60.5 deg or more | budget, schematic filter and pump, measured C(vtune), band tables; listed in `signoff/pending` |
| jitter, ref_spur, lock_time, quad_trimmed, logic and flow rows | see the specification | not built | listed in `signoff/pending` |

The oscillator at every corner (schematic; the note Quadrature oscillator, section Results, and the note QVCO drift over temperature):

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Amplitude code and single-ended amplitude | 8, 0.528 V | 12, 0.528 V | 6, 0.542 V | qvco run |
| Conduction angle of a core device, channel current | 154 deg | 174 deg | 142 deg | qvco run |
| Mean current of a coupling device | 139 uA | 132 uA | 187 uA | qvco run |
| Phase of Q relative to I with seq low, from rest | -89.6 deg | -87.7 deg | -89.8 deg | qvco run |
| Same, after a start forced Q leading through the start sequence | -89.8 deg | -89.9 deg | -90.0 deg | qvco run |
| Same, after a start forced Q leading at the final code | +89.6 deg, **not flipped** | -92.5 deg | +90.0 deg, **not flipped** | qvco run |
| vb2 oscillating less at rest, running level, against 1 mV | -0.32 mV | -0.64 mV | -0.26 mV | qvco run |
| Kvco spread between the window's halves, against 8 % | 10.8 %, **unmet** | 18.7 %, **unmet** | 11.0 %, **unmet** | band run |
| Band drift from -40 to 125 C, code kept | -5 to -22 MHz | -5 to -22 MHz | -1 to -18 MHz | drift run |
| Band and drift rule, worst margin with that drift | +13.7 MHz | -3.1 MHz, **unmet** | +28.7 MHz | drift and band runs |
| Core device drain to gate, against the kit's 1.6 V | 1.589 V (about 1.62 V settled) | 1.442 V | 1.735 V, **over** | qvco run |

## Getting started

```
make loop     # closed loop on transistors at tt: CORNER=ss FRAC=0.371 for others
make test     # the project's own tests
```

Both install what they need first (`tools/install.sh`: Python packages from PyPI, a check for ngspice, OpenVAF, Verilator, Icarus and the kit under PDK_ROOT). They need the `signoff` command only for sign-off.

## Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. `signoff run signoff/bitquadsynth.toml` judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. The band rows, the divider count and the loop rows (lock_tt, lock_corners, lock_count, lock_correction, model_agreement and power) are met at tt, ss and ff in the runs above. Everything that is not met yet stands in `signoff/pending` with its reason, so a whole run is meant to end SIGNOFF OPEN. CI (`.ci/run`) installs, builds the Verilator modulator and the OpenVAF oscillator model, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints the pending list. The clean-clone run on commit 1297511, with 8 cores and an empty HOME, took 52 minutes of wall time and 301 CPU-minutes (user and system time of .ci/run and its children, by /usr/bin/time), against the budget of 100 minutes of wall time: `make test` passed 453 tests and the loop bench took 59.0, 49.2 and 56.3 CPU-minutes at tt, ss and ff (its ten cycles 8.6, 7.7 and 9.0, its settling runs 13.0, 13.9 and 13.0). It ended SIGNOFF OPEN with 10 of 21 specification items met: the band rows, power, lock_tt, lock_corners, lock_count, lock_correction, model_agreement and divider_count.

## Layout of the project

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; qvco.sp, mmd.sp and top.sp are the levels above the leaf cells |
| benches/ | ngspice decks of the block benches |
| rtl/ | mash111 and its co-simulation wrapper (SystemVerilog) |
| model/ | the behavioural loop: Verilog-A oscillator, XSPICE divider, behavioural blocks |
| bqs/ | Python: the loop bench, measurements, the loop formula, presets, bench drivers |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block notes, the design review table, failures, loop and model notes, plots, gm/ID tables |
| tests/ | pytest tests, with project-written inputs in tests/cases/ |

## Make targets

| Target | What it runs |
|---|---|
| loop | the whole transistor deck from its own tuning point with a 50 ps phase error for 40 cycles (CORNER, FRAC), and the lock plot |
| lock-plot | redraws the lock plot from a run folder (RUN) |
| test | pytest over tests/ |
| budget | loop crossover, phase margin and -3 dB bandwidth from an AC run of the loop filter |
| model, model-long | the behavioural loop, 70 and 200 cycles |
| qvco | the qvco bench at one corner (CORNER, BAND for the start runs), as `signoff run` runs it |
| tuning | the qvco bench at tt, ss and ff side by side, the band tables doc/qvco_tuning_CORNER.csv and the tuning plot |
| tuning-bands | the band runs alone at each corner's amplitude code (CODES), the band tables and the tuning plot |
| qvco_trim | quadrature phase against the trim code with the cross pair released |
| drift | every band at -40 and 125 C at each corner with the code kept, and the band and drift rule with that drift |
| drift-report | the band and drift rule again over the committed band tables, from the saved drift runs |
| mmd, mmd_ptiming | divider moduli, and the interval in which p may change |
| mmd_count, mmd_crossings | every modulus 20 to 28 counted at both frequency and amplitude ends (the sign-off bench), and the same at ss cold and ff hot at 1.14 V |
| lock | the loop bench at one corner as sign-off runs it: the whole deck's tuning point, the settling run and model, and ten cycles started in lock (CORNER, FRAC) |
| settle | the loop bench without the ten cycles: the tuning point, the settling run and the model beside it (CORNER, FRAC) |
| cvtune | C(vtune) of the oscillating core at CORNER (CODES gives the amplitude code) into doc/cvtune_CORNER.csv, 3.4 to 4.5 CPU-minutes |
| budget-all, pump-code | make budget at tt, ss and ff, and the pump-code table doc/pump_code.csv from the band tables |
| pfd, chargepump_dc, pump_lead, refbuf, loopfilter | the pump-side block benches |
| bias, quaddet, quaddet_seq, quadbuf | bias, detector, sequence check and buffer benches |
| cosim, cosim-demo | the Verilator modulator for ngspice, and its demo |
| gmid | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt |
