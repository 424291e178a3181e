# bitquadsynth

bitquadsynth is a 2.925 to 3.075 GHz fractional-N frequency synthesiser on IHP SG13G2 (1.2 V, -40 to 125 C). It makes the quadrature forwarded clock of a die-to-die link: I and Q leave an in-phase-coupled Class-C quadrature LC VCO at the line rate, with no divide-by-two, and a 16-bit MASH 1-1-1 lets the rate track the host's 125 MHz reference. The two cores are coupled in phase by eight small source followers, each core has its own centre tap, and the amplitude is regulated near 0.5 V single-ended by a 4-bit tail code and a peak detector, so the coupling devices conduct and the cores stay in Class-C at every corner. A small cross pair sets the I-leading sequence at start-up and is then released. The quadrature error is to be trimmed at start-up through the gate bias of one core (the detector and bias DAC exist, the trim logic does not yet). The reference buffer rests low when its input stops, the PFD takes its enable on a falling reference edge, and a guard clocked by the divider holds the pump off and raises refloss at the third divider edge without a reference edge, so a lost reference moves the filter's stored level (charge over capacitance) by 16 mV at most, after which only the pump's sink drains it (schematic, `make pfd` and `make pfd_crossings` on commit 75b6e6a; note Reference buffer, PFD, charge pump and loop filter).

```
REF_IN -> refbuf -> pfd -> chargepump -> loopfilter --vtune--> qvco (two Class-C cores, eight coupling devices, coils outside)
                     ^                                          |  I, Q
                     | div                                      +--> quadbuf --> txwire x4 --> transmitter
                    mmd (CML 2/3, CML-to-CMOS, 3 TSPC 2/3) <-I--+
                     ^ p[3:0]                                   +--> quaddet --> trim SAR (logic)
                    mash111 (logic, clocked by div)        bias: beta multiplier, trim string DAC (vb2, vb3), Icp reference
```

## Results

Every figure names the run that made it and where it comes from. Only `signoff run` signs anything off, and it does not yet. "CI run" below is the clean-clone CI run on commit 25cbcfa, whose qvco bench gave the same band edges, overlaps, amplitude codes, conduction angles, phases, Kvco spreads and terminal voltages as the run on commit 6bc0b4f (the oscillator did not change); "qvco run" is its qvco bench and "loop run" its loop bench at tt, ss and ff. "Band run" is `make tuning-bands` on commit d575af4, whose varactor taps fall with temperature, "drift run" is the steps of `make drift` on the same oscillator, "count runs" are `make mmd_count` at each corner and `make mmd_crossings` on commit 1cd8448, "PFD run" is the loop bench of the clean-clone CI run on commit c8a06ba, after the PFD's rest and guard (the oscillator and the steps before the settling run unchanged), and "budget" is `make budget-all` with Kvco from the whole deck's seven-point band tables of `make kvco-bands` (commit 43914cd).

The lock rows are judged by the specification's two runs (see the note Closed loop on transistors): the settling run, with the reference buffer, PFD, pump, filter and bias as transistors around an oscillator and divider fitted at the corner from the whole transistor deck, started 50 ps from the locked lead with the filter held at its preset until the PFD's release, at the pump code that the sequencer takes from the band's count, and with a divider whose edges the solver places; and ten cycles of the whole transistor deck started in lock at its own tuning point.

| Row | Limit | Figure | Run, source |
|---|---|---|---|
| band_low, lowest frequency of the lowest band | 2.925 GHz or lower | 2.809 (tt), 2.781 (ss), 2.841 GHz (ff), **met** | qvco run, schematic |
| band_high, highest frequency of the highest band | 3.075 GHz or higher | 3.181 (tt), 3.155 (ss), 3.190 GHz (ff), **met** | qvco run, schematic |
| band_overlap, smallest overlap of adjacent bands | 25 % or more | 71.2 (tt), 57.1 (ss), 78.0 % (ff), **met** | qvco run, schematic |
| divider_count, divider_count_ss_cold, divider_count_ff_hot | 0 | 0 at tt, ss, ff, ss at -40 C and ff at 125 C and 1.14 V, with the bias block's own current (idiv 113.6 to 156.2 uA), **met**; 0 also at the two passive crossings | count runs, schematic |
| power at tt | 40 mW | 23.74 mW, **met** | PFD run, ten cycles of the whole transistor deck, schematic |
| lock_tt, settling run over cycles 50 to 60 | 100 ppm | 10.35 ppm at tt, **met** | PFD run, settling run, schematic transistors and fitted blocks |
| lock_corners | 100 ppm at every corner | 10.35 (tt), 8.21 (ss), 13.06 ppm (ff), **met** | PFD run, settling run |
| lock_count, over the tank and both output pairs | 0 | 0 over 9 divider periods at tt, ss and ff, **met** | PFD run, ten cycles, schematic |
| lock_correction | 0.7 to 1.4 | 0.927 (tt), 0.954 (ss), 0.892 (ff), **met** | PFD run, ten cycles, schematic |
| lock_cycles_freq (stretch) | 100 ppm | 29.3 (tt), 324.3 (ss), 129.0 ppm (ff), **unmet** at ss and ff | PFD run, ten cycles, schematic |
| model_agreement | 20 % | 10.41 (tt), 12.91 (ss), 9.52 % (ff), **met** | PFD run, model against the settling run |
| bandwidth, phase_margin (loop formula, not yet the model bench) | 1.125 to 1.875 MHz, 55 deg | 1.601 to 1.991 (tt), 1.171 to 1.680 (ss), 1.709 to 2.027 MHz (ff), **over the row at tt and ff**; 59.1 deg or more | `make budget-all` on commit 43914cd, schematic filter and pump, measured C(vtune), the whole deck's seven-point band tables; listed in `signoff/pending` |
| quad_trimmed, quadrature error after trim (mismatch) | 1.5 deg at every corner | not built, and **failing at ss already**: the whole deck's cores lock in phase there (phase of Q relative to I +2.2 deg at the end of the check run), beyond the reach of a trim of a few degrees | loop run, check run, schematic; listed in `signoff/pending` |
| jitter, ref_spur, lock_time, logic and flow rows | see the specification | not built | listed in `signoff/pending` |

The oscillator at every corner (schematic; the note Quadrature oscillator, section Results, and the note QVCO drift over temperature):

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Amplitude code and single-ended amplitude | 8, 0.536 V | 12, 0.537 V | 6, 0.551 V | qvco run |
| Conduction angle of a core device, channel current | 154 deg | 174 deg | 141 deg | qvco run |
| Mean current of a coupling device | 152 uA | 145 uA | 208 uA | qvco run |
| Phase of Q relative to I with seq low, from rest | -89.5 deg | -87.7 deg | -90.0 deg | qvco run |
| Same, after a start forced Q leading through the start sequence | -89.9 deg | -89.9 deg | -90.1 deg | qvco run |
| Same, after a start forced Q leading at the final code | +89.5 deg, **not flipped** | -92.5 deg | +90.0 deg, **not flipped** | qvco run |
| Phase of Q relative to I in the whole deck's check run, 80 to 100 ns from its start | -89.6 deg | +2.2 deg, **in phase** | -89.9 deg | loop run |
| vb2 oscillating less at rest, running level, against 1 mV | -0.33 mV | -0.67 mV | -0.27 mV | qvco run |
| Kvco spread between the window's halves, against 8 % | 11.5 %, **unmet** | 15.7 %, **unmet** | 5.9 % | qvco run |
| Band drift from -40 to 125 C, code kept | -5 to -22 MHz | -5 to -22 MHz | -1 to -18 MHz | drift run |
| Band and drift rule, worst margin with that drift | +13.7 MHz | -3.1 MHz, **unmet** | +28.7 MHz | drift and band runs |
| Band and drift rule with 26 MHz of drift, on the qvco bench's bands | +10.8 MHz | -5.5 MHz, **unmet** | +22.4 MHz | qvco run |
| Worst terminal pair over every MOS device of the core, against the kit's 1.6 V | 1.622 V, top varactor gate to bulk, **over** | 1.559 V, the same | 1.752 V, core drain to gate, **over** | qvco run |
| Core device drain to gate | 1.603 V, **over** | 1.456 V | 1.752 V, **over** | qvco run |
| Core device, smallest Vds less Vdsat while conducting | +0.032 V | -0.112 V, **triode** | +0.111 V | qvco run |
| Core gates' settling time constant from the end of the count | 47 ns | 21 ns | 61 ns | qvco run |

The band and drift runs were made before the off bank-switch nodes moved from vdd to half the supply, which lowered band 0 by about 15 MHz at tt in the qvco bench. They are to be made again once the centre tap is regulated (`signoff/pending`, qvco-repairs).

## Getting started

```
make loop     # closed loop on transistors at tt: CORNER=ss NINT=23 FRAC=0.4 for others (N 23.4 to 24.6)
make test     # the project's own tests
```

Both install what they need first (`tools/install.sh`: Python packages from PyPI, a check for ngspice, OpenVAF, Verilator, Icarus and the kit under PDK_ROOT). They need the `signoff` command only for sign-off.

## Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. `signoff run signoff/bitquadsynth.toml` judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. The band rows, the divider count and the loop rows (lock_tt, lock_corners, lock_count, lock_correction, model_agreement and power) are met at tt, ss and ff in the runs above. Everything that is not met yet stands in `signoff/pending` with its reason, so a whole run is meant to end SIGNOFF OPEN. CI (`.ci/run`) installs, builds the Verilator modulator and the OpenVAF oscillator model, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints the pending list. The clean-clone run on commit 25cbcfa, with 8 cores and an empty HOME, took 50 minutes 1 second of wall time and 301.8 CPU-minutes (user and system time of .ci/run and its children, by /usr/bin/time), against the budget of 100 minutes of wall time: `make test` passed 579 tests and the loop bench took 69.5, 55.6 and 70.5 CPU-minutes at tt, ss and ff. The clean-clone run on commit 4510c68, which changed only how the operating point's ways are tried, gave the same loop and qvco figures in 56 minutes 8 seconds and 337.9 CPU-minutes. It ended SIGNOFF OPEN with 10 of 21 specification items met: the band rows, power, lock_tt, lock_corners, lock_count, lock_correction, model_agreement and divider_count.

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
| loop | the whole transistor deck from its own tuning point with a 50 ps phase error for 40 cycles (CORNER, NINT, FRAC), and the lock plot |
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
| mmd_count, mmd_crossings | every modulus 20 to 28 counted at both frequency and amplitude ends with the bias block's own current (the sign-off bench; TEMP, SUPPLY and PASSIVES override the corner's), and the same at ss cold, ff hot at 1.14 V and those two with the passives crossed |
| lock | the loop bench at one corner as sign-off runs it: the whole deck's tuning point, the settling run and model, and ten cycles started in lock (CORNER, NINT, FRAC) |
| settle | the loop bench without the ten cycles: the tuning point, the settling run and the model beside it (CORNER, NINT, FRAC) |
| cvtune | C(vtune) of the oscillating core at CORNER (CODES gives the amplitude code) into doc/cvtune_CORNER.csv, 3.4 to 4.5 CPU-minutes; the loop bench measures its own at the run's band and code, and `make budget` reads these tables |
| kvco-bands | the whole deck's band gain at CORNER, seven points over the window for every band that the budget's nine targets choose, into doc/kvco_whole_CORNER.csv; 155 to 269 CPU-minutes (RESUME=1 reads again the points an earlier run finished) |
| budget-all, pump-code | make budget at tt, ss and ff, and the pump-code table doc/pump_code.csv, both with Kvco from the whole deck's tables |
| pfd, chargepump_dc, pump_lead, refbuf, loopfilter | the pump-side block benches |
| bias, bias_crossings, quaddet, quaddet_seq, quadbuf | bias (at a corner or, as mmd_count, a crossing, and at the four crossings), detector, sequence check and buffer benches |
| cosim, cosim-demo | the Verilator modulator for ngspice, and its demo |
| gmid | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt |
