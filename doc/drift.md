# QVCO drift over temperature at a fixed band

The band is chosen once at start-up and the loop then holds lock with vtune alone, inside 0.30 V to vdd - 0.30 V, while the die moves anywhere from -40 to 125 C. The nearest-band choice leaves the target up to half a band spacing s from the band centre, and the count adds an error e of 6 MHz. Every band that serves 2.925 to 3.075 GHz at a corner must therefore satisfy

    Kvco W >= s + 2 (drift + e)

with that corner's own window W (0.54 V at ss, 0.60 V at tt, 0.66 V at ff). Kvco W is the band's measured width over the window, s is the larger spacing of its centre to a neighbour's, and drift is the change of the band's frequency at mid-window from -40 to 125 C with the corner's process and supply.

## How it is run

`make drift` runs `python3 -m bqs.drift --rule --netlist $(QVCO_NETLIST) --dir build/drift/rule`. QVCO_NETLIST names the folder holding qvco_core.sp and qvco.sp. It defaults to the band-sizing copy in build/bands and will point at blocks/ once the new bands are moved in. `make bands` prints the band table alone (bqs/bands.py).

Every run uses benches/qvco_bands.sp. vtune is held at one value from the operating point, and the band code is stepped through all eight codes in one transient, so the varactor gates never resettle. The run starts at code 7 with every switch node settled, kicks both tanks into quadrature for 2 ns, settles for 60 ns and then holds each code for about three time constants of the largest bank bit that moved (13 ns for bit 2, through its 39 kohm bias resistors). Frequency is read from the rising zero crossings of v(ip) - v(in) over the last 4 ns of each code. Each tank node carries 60 fF for the quadbuf, divider, quaddet and wire. Integration is trap with a 5 ps maximum step.

The tail reference stands in for the amplitude code, so that each corner runs near the regulated 0.5 V single-ended amplitude.

| Corner | Models | vdd | Temperature | Tail reference | Differential amplitude |
|---|---|---|---|---|---|
| tt | tt, typical passives | 1.20 V | 25 C | 170 uA | 0.73 to 0.97 V |
| ss | ss, wcs passives | 1.14 V | 125 C | 350 uA | 0.69 to 0.97 V |
| ff | ff, bcs passives | 1.26 V | -40 C | 130 uA | 0.74 to 0.94 V |

For each corner the rule takes the band table at the corner's own temperature (three vtunes) and adds a mid-window run at whichever of -40 and 125 C the corner does not sit at. 13 runs take about 1500 CPU-seconds.

## Results

Schematic figures, from `make drift` on the second sizing of the band copy (build/bands/qvco_core_r2.sp, varactor groups of 92, 48 and 40 um per node with taps at vdd, 0.755 vdd and 0.568 vdd). Run folders are build/drift/rule/CORNER_TTEMP_vtVTUNE.

| Corner | Bands serving 2.925 to 3.075 GHz | Drift at mid-window, -40 to 125 C | Worst margin, 26 MHz drift | Worst margin, own drift |
|---|---|---|---|---|
| tt | 1 to 7 | -6.0 (band 7) to -16.1 MHz (band 0) | +25.6 MHz, band 7 | +65.5 MHz, band 7 |
| ss | 0 to 4 | -1.7 (band 7) to +4.3 MHz (band 0) | +10.6 MHz, band 3 | +57.1 MHz, band 2 |
| ff | 2 to 7 | -8.0 (band 7) to -20.3 MHz (band 0) | +47.8 MHz, band 7 | +83.8 MHz, band 7 |

The drift found here is far smaller than the 26 to 29 MHz of the earlier banks, and at ss it changes sign. We do not count on it, for these reasons:

- The tail reference is fixed over temperature, so the amplitude falls as the coil warms. The varactors' large-signal capacitance and the class-C harmonic shift follow the amplitude, and with the amplitude held by the regulation loop the drift will differ. The earlier banks were run with the 100 uA reference and a 0.27 V single-ended amplitude.
- These runs used a shorter dwell after a bit opened (6 ns). The open switch's junction capacitance follows its node's DC level, which settles with a 4 to 13 ns time constant, so bands 0, 1, 4 and 6 were read early. Their frequencies are a few MHz low and their drift is inflated by the temperature coefficient of the bias resistors. Bands 2, 3, 5 and 7 were read after about three time constants or more. The dwell has since been lengthened.

We therefore keep 26 MHz of drift in the rule until a run with the amplitude held is made. With it, the worst case is band 3 at ss with +10.6 MHz. That band is 115.6 MHz wide, its spacing is 41.0 MHz, and it needs 105 MHz.

## Earlier banks

With the first bank (unit pair 8.45 um square) bands 3 and 4 drifted -27 and -26 MHz from -40 to 125 C at tt, and a target half a band spacing above the centre of the band chosen cold needed vtune 23 to 35 mV above the window. The last bank of the first schematic (unit pair 7.19 um, 100 uA reference, shared centre tap) drifted -28.8 to -29.6 MHz at tt and kept only 2 to 3 mV of window in bands 4 and 5. About two thirds of that drift came from the coil's metal resistance (tc1 = 3.9e-3 per K in the coil model).

## Not run

- The rule on the final sizing (build/bands/qvco_core.sp). Only its band table at tt, ss and ff was run, with the longer dwell.
- Drift with the amplitude held constant over temperature.
- The crossings (ss cold, ff hot at 1.14 V, ss with bcs passives, ff with wcs passives).
- The window case of the old `make drift` mode, now `make drift-window`. It still calls names of bqs/qvco_bench.py that the rewritten qvco bench no longer has.
