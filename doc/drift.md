# QVCO drift over temperature at a fixed band

The band is chosen once at start-up and the loop then holds lock with vtune alone, inside 0.30 V to vdd - 0.30 V, while the die moves anywhere from -40 to 125 C. The nearest-band choice leaves the target up to half a band spacing s from the band centre, and the count adds an error e of 6 MHz. Every band that serves 2.925 to 3.075 GHz at a corner must therefore satisfy

    Kvco W >= s + 2 (drift + e)

with that corner's own window W (0.54 V at ss, 0.60 V at tt, 0.66 V at ff). Kvco W is the band's measured width over the window, s is the larger spacing of its centre to a neighbour's, and drift is the change of the band's frequency at mid-window from -40 to 125 C with the corner's process and supply.

## How it is run

`make drift` runs `python3 -m bqs.drift` at tt, ss and ff side by side. At each corner's process and supply it lets the sequencer stand-in of the qvco bench choose the amplitude code at -40 C, then runs every band at mid-window at -40 and 125 C with that code, the bias block and the loop's tank loads, as the qvco bench's band runs do. The code is kept over temperature because the sequencer chooses it once at start-up. The rule is then taken over the corner's committed band table (doc/qvco_tuning_CORNER.csv, from `make tuning`) with the largest drift of any band. It has not been run on the final bands yet (listed as drift-corners), so the figures below are from the band-sizing copy.

## Results

Schematic figures from the band-sizing copy of the core, run by a one-off driver that stepped the band code with vtune held, on the second sizing (varactor groups of 92, 48 and 40 um per node with taps at vdd, 0.755 vdd and 0.568 vdd), with 60 fF on each tank node, an ideal gate bias and a fixed tail reference a corner (170 uA at tt, 350 uA at ss, 130 uA at ff). The copy and its driver were design scratch and are not kept.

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

- `make drift` on the final bands, with the amplitude code held over temperature.
- The crossings (ss cold, ff hot at 1.14 V, ss with bcs passives, ff with wcs passives).
- The reverse case, a band chosen hot and then cooled, other than through the sign-free largest drift in the rule.
