# bitquadsynth

bitquadsynth is a 2.925 to 3.075 GHz fractional-N frequency synthesiser on IHP SG13G2 (1.2 V, -40 to 125 C). It makes the quadrature forwarded clock of a die-to-die link: I and Q leave an in-phase-coupled Class-C quadrature LC VCO at the line rate, with no divide-by-two, and a 16-bit MASH 1-1-1 lets the rate track the host's 125 MHz reference. The oscillator's quadrature error is trimmed at start-up by a detector that moves the Class-C gate bias of one core.

```
REF_IN -> refbuf -> pfd -> chargepump -> loopfilter --vtune--> qvco (two Class-C cores, eight coupling devices, coils outside)
                     ^                                          |  I, Q
                     | div                                      +--> quadbuf --> txwire x4 --> transmitter
                    mmd (CML 2/3, CML-to-CMOS, 3 TSPC 2/3) <-I--+
                     ^ p[3:0]                                   +--> quaddet --> trim SAR (logic)
                    mash111 (logic, clocked by div)        bias: beta multiplier, trim string DAC (vb2, vb3), Icp reference
```

## Results

Every figure names the run that made it and where it comes from. Only `signoff run` signs anything off, and it does not yet.

| Row | Limit | Figure | Source |
|---|---|---|---|
| lock_tt, mean frequency error over cycles 50 to 60 | 100 ppm | 291 ppm, **unmet** | CI's `signoff run`, bench loop at tt, schematic |
| power at tt | 40 mW | 15.5 mW | CI's `signoff run`, bench loop at tt, schematic |
| band span at tt over vtune 0.30 to 0.90 V | covers 2.925 to 3.075 GHz at every corner | 2.821 to 3.175 GHz, overlap 57.6 % or more | `make tuning` at tt, schematic with estimated loads; unmet as a row (corners, extraction not run) |
| loop crossover, phase margin, -3 dB | 1.125 to 1.875 MHz, 55 degrees | 0.86 MHz, 56.8 degrees, -3 dB at 1.45 MHz | `make budget`, AC run of the loop filter at tt with planned Icp and Kvco; unmet as a row (model bench not built) |
| lock_corners, bands, trim, jitter, spur, lock time, model agreement, logic, flow | see the specification | not met | listed in `signoff/pending` |

## Getting started

```
make loop     # closed loop on transistors at tt: CORNER=ss FRAC=0.371 for others
make test     # the project's own tests
```

Both install what they need first (`tools/install.sh`: Python packages from PyPI, a check for ngspice, OpenVAF, Verilator, Icarus and the kit under PDK_ROOT). They need the `signoff` command only for sign-off.

## Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. `signoff run signoff/bitquadsynth.toml` judges every row of the specification at every corner. Only a last line of SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN: power at tt is met, and everything that is not met yet, lock_tt among it, stands in `signoff/pending` with its reason. CI (`.ci/run`) installs, builds the Verilator modulator and the OpenVAF oscillator model, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints the pending list.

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
| loop | tuning point with the loop's loads, locked lead, pre-run and the whole transistor loop (CORNER, FRAC), and the lock plot |
| tuning-point | the tuning point with and without the divider load |
| lock-plot | redraws the lock plot from a run folder (RUN) |
| test | pytest over tests/ |
| budget | loop crossover, phase margin and -3 dB bandwidth from an AC run of the loop filter |
| model, model-long | the behavioural loop, 70 and 200 cycles |
| qvco, tuning, qvco_trim | QVCO bench for one band, all bands at tt, trim sensitivity |
| drift | QVCO frequency over temperature at a fixed band code |
| mmd, mmd_ptiming | divider moduli, and the interval in which p may change |
| pfd, chargepump_dc, pump_lead, refbuf, loopfilter | the pump-side block benches |
| bias, quaddet, quadbuf | bias, detector and buffer benches |
| cosim, cosim-demo | the Verilator modulator for ngspice, and its demo |
| gmid | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt |
