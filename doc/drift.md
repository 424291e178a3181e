# QVCO drift over temperature at a fixed band

The band is chosen once at start-up and the loop then holds lock with vtune alone, inside 0.30 V to vdd - 0.30 V, while the die moves anywhere from -40 to 125 C. The nearest-band choice leaves the target up to half a band spacing s from the band centre, and the count adds an error e of 6 MHz. Every band that serves 2.925 to 3.075 GHz at a corner must therefore satisfy

    Kvco W >= s + 2 (drift + e)

with that corner's own window W (0.54 V at ss, 0.60 V at tt, 0.66 V at ff). Kvco W is the band's measured width over the window, s is the larger spacing of its centre to a neighbour's, and drift is the change of the band's frequency at mid-window from -40 to 125 C with the corner's process and supply.

## How it is run

`make drift` runs `python3 -m bqs.drift` at tt, ss and ff side by side. At each corner's process and supply it lets the sequencer stand-in of the qvco bench choose the amplitude code at -40 C, then runs every band at mid-window at -40 and 125 C with that code, the bias block and the loop's tank loads, as the qvco bench's band runs do. The code is kept over temperature because the sequencer chooses it once at start-up. The rule is then taken over the corner's committed band table (doc/qvco_tuning_CORNER.csv, from `make tuning`) with the largest drift of any band. The bands at both temperatures are saved in build/drift/CORNER.csv, and `make drift-report` takes the rule again over the band tables as they are committed, without running anything.

## Results

Schematic figures from `make drift` on commit a73507e (run folder build/drift, ngspice CPU 113 minutes, 30 minutes of wall time), with the rule over the band tables that the qvco bench wrote on the same commit (`make drift-report`). The codes chosen at -40 C were 8 at tt, 12 at ss and 6 at ff, and vtune sat at mid-window (0.60, 0.57 and 0.63 V).

| Band | tt: -40 C, 125 C, drift | ss: -40 C, 125 C, drift | ff: -40 C, 125 C, drift |
|---|---|---|---|
| 0 | 3.1351, 3.0978 GHz, -37.4 MHz | 3.1209, 3.0955 GHz, -25.4 MHz | 3.1433, 3.1055 GHz, -37.7 MHz |
| 1 | 3.0943, 3.0551 GHz, -39.2 MHz | 3.0778, 3.0510 GHz, -26.9 MHz | 3.1048, 3.0654 GHz, -39.4 MHz |
| 2 | 3.0507, 3.0121 GHz, -38.6 MHz | 3.0292, 3.0009 GHz, -28.4 MHz | 3.0664, 3.0289 GHz, -37.5 MHz |
| 3 | 3.0116, 2.9727 GHz, -38.9 MHz | 2.9864, 2.9570 GHz, -29.4 MHz | 3.0309, 2.9934 GHz, -37.5 MHz |
| 4 | 2.9851, 2.9429 GHz, -42.2 MHz | 2.9620, 2.9307 GHz, -31.4 MHz | 3.0034, 2.9620 GHz, -41.4 MHz |
| 5 | 2.9474, 2.9058 GHz, -41.6 MHz | 2.9211, 2.8899 GHz, -31.2 MHz | 2.9693, 2.9288 GHz, -40.5 MHz |
| 6 | 2.9171, 2.8735 GHz, -43.6 MHz | 2.8902, 2.8567 GHz, -33.4 MHz | 2.9401, 2.8975 GHz, -42.5 MHz |
| 7 | 2.8866, 2.8425 GHz, -44.1 MHz | 2.8589, 2.8236 GHz, -35.3 MHz | 2.9119, 2.8684 GHz, -43.6 MHz |

| Corner | Largest drift | Worst margin with it | Worst margin with 26 MHz (qvco bench) |
|---|---|---|---|
| tt | -44.1 MHz (band 7) | -8.5 MHz, band 5 | +9.5 MHz, band 5 |
| ss | -35.3 MHz (band 7) | -8.5 MHz, band 2 | +0.8 MHz, band 2 |
| ff | -43.6 MHz (band 7) | -2.2 MHz, band 7 | +15.4 MHz, band 7 |

The drift is about 1.5 times the 26 MHz that sized the bands, so the rule fails at every corner (listed as drift-rule). It is not the amplitude: at tt band 7 swings 0.516 V single-ended at both temperatures with the code kept, and at ss it falls from 0.50 to 0.42 V, where the drift is smallest. Its cause is not separated yet. The varactor taps moved from scaled vdd to a diode stack, whose voltage falls with temperature, two commits before this run, while the top group's gates stay at vdd, and the coil's metal resistance rises by 64 % over the range.

## Band-sizing copy

Schematic figures from the band-sizing copy of the core, run by a one-off driver that stepped the band code with vtune held, on the second sizing (varactor groups of 92, 48 and 40 um per node with taps at vdd, 0.755 vdd and 0.568 vdd), with 60 fF on each tank node, an ideal gate bias and a fixed tail reference a corner (170 uA at tt, 350 uA at ss, 130 uA at ff). The copy and its driver were design scratch and are not kept.

| Corner | Bands serving 2.925 to 3.075 GHz | Drift at mid-window, -40 to 125 C | Worst margin, 26 MHz drift | Worst margin, own drift |
|---|---|---|---|---|
| tt | 1 to 7 | -6.0 (band 7) to -16.1 MHz (band 0) | +25.6 MHz, band 7 | +65.5 MHz, band 7 |
| ss | 0 to 4 | -1.7 (band 7) to +4.3 MHz (band 0) | +10.6 MHz, band 3 | +57.1 MHz, band 2 |
| ff | 2 to 7 | -8.0 (band 7) to -20.3 MHz (band 0) | +47.8 MHz, band 7 | +83.8 MHz, band 7 |

The drift found here is far smaller than the 26 to 29 MHz of the earlier banks, and at ss it changes sign. We do not count on it, for these reasons:

- The tail reference is fixed over temperature, so the amplitude falls as the coil warms. The varactors' large-signal capacitance and the class-C harmonic shift follow the amplitude, and with the amplitude held by the regulation loop the drift will differ. The earlier banks were run with the 100 uA reference and a 0.27 V single-ended amplitude.
- These runs used a shorter dwell after a bit opened (6 ns). The open switch's junction capacitance follows its node's DC level, which settles with a 4 to 13 ns time constant, so bands 0, 1, 4 and 6 were read early. Their frequencies are a few MHz low and their drift is inflated by the temperature coefficient of the bias resistors. Bands 2, 3, 5 and 7 were read after about three time constants or more. The dwell has since been lengthened.

We kept 26 MHz of drift in the rule until a run with the amplitude held was made. That run, above, measures more.

## Earlier banks

With the first bank (unit pair 8.45 um square) bands 3 and 4 drifted -27 and -26 MHz from -40 to 125 C at tt, and a target half a band spacing above the centre of the band chosen cold needed vtune 23 to 35 mV above the window. The last bank of the first schematic (unit pair 7.19 um, 100 uA reference, shared centre tap) drifted -28.8 to -29.6 MHz at tt and kept only 2 to 3 mV of window in bands 4 and 5. About two thirds of that drift came from the coil's metal resistance (tc1 = 3.9e-3 per K in the coil model).

## Not run

- The crossings (ss cold, ff hot at 1.14 V, ss with bcs passives, ff with wcs passives).
- The reverse case, a band chosen hot and then cooled, other than through the sign-free largest drift in the rule.
- A run that separates the causes of the drift (taps, coil, amplitude).
