# QVCO drift over temperature at a fixed band

The band is chosen once at start-up and the loop then holds lock with vtune alone, inside 0.30 V to vdd - 0.30 V, while the die moves anywhere from -40 to 125 C. The nearest-band choice leaves the target up to half a band spacing s from the band centre, and the count adds an error e of 6 MHz. Every band that serves 2.925 to 3.075 GHz at a corner must therefore satisfy

    Kvco W >= s + 2 (drift + e)

with that corner's own window W (0.54 V at ss, 0.60 V at tt, 0.66 V at ff). Kvco W is the band's measured width over the window, s is the larger spacing of its centre to a neighbour's, and drift is the change of the band's frequency at mid-window from -40 to 125 C with the corner's process and supply.

## How it is run

`make drift` runs `python3 -m bqs.drift` at tt, ss and ff side by side. At each corner's process and supply it lets the sequencer stand-in of the qvco bench choose the amplitude code at -40 C, then runs every band at mid-window at -40 and 125 C with that code, the bias block and the loop's tank loads, as the qvco bench's band runs do. The code is kept over temperature because the sequencer chooses it once at start-up. The rule is then taken over the corner's committed band table (doc/qvco_tuning_CORNER.csv, from `make tuning`) with the largest drift of any band. The bands at both temperatures are saved in build/drift/CORNER.csv, and `make drift-report` takes the rule again over the band tables as they are committed, without running anything.

## Results

Schematic figures from the steps of `make drift` (the functions of bqs/drift.py, run by a driver that kept three ngspice runs at once) on the present netlist, commit 8186d63, whose varactor taps fall with temperature (run folder build/drift of a working copy, ngspice CPU 124 minutes, 51 minutes of wall time). The codes chosen at -40 C were 8 at tt, 12 at ss and 6 at ff, and vtune sat at mid-window (0.60, 0.57 and 0.63 V).

| Band | tt: -40 C, 125 C, drift | ss: -40 C, 125 C, drift | ff: -40 C, 125 C, drift |
|---|---|---|---|
| 0 | 3.1225, 3.1173 GHz, -5.2 MHz | 3.1115, 3.1070 GHz, -4.6 MHz | 3.1343, 3.1332 GHz, -1.1 MHz |
| 1 | 3.0821, 3.0731 GHz, -9.1 MHz | 3.0687, 3.0617 GHz, -7.0 MHz | 3.0966, 3.0909 GHz, -5.6 MHz |
| 2 | 3.0389, 3.0303 GHz, -8.6 MHz | 3.0204, 3.0114 GHz, -9.0 MHz | 3.0586, 3.0546 GHz, -4.1 MHz |
| 3 | 3.0001, 2.9902 GHz, -9.9 MHz | 2.9779, 2.9672 GHz, -10.7 MHz | 3.0235, 3.0181 GHz, -5.4 MHz |
| 4 | 2.9744, 2.9583 GHz, -16.1 MHz | 2.9546, 2.9394 GHz, -15.2 MHz | 2.9958, 2.9843 GHz, -11.5 MHz |
| 5 | 2.9371, 2.9208 GHz, -16.3 MHz | 2.9139, 2.8983 GHz, -15.6 MHz | 2.9623, 2.9507 GHz, -11.6 MHz |
| 6 | 2.9074, 2.8874 GHz, -20.0 MHz | 2.8835, 2.8643 GHz, -19.1 MHz | 2.9336, 2.9180 GHz, -15.6 MHz |
| 7 | 2.8778, 2.8555 GHz, -22.3 MHz | 2.8524, 2.8308 GHz, -21.6 MHz | 2.9056, 2.8877 GHz, -17.8 MHz |

With the band tables that `make tuning-bands` wrote on commit d575af4 (the same oscillator), `make drift-report` takes the rule with each corner's largest drift:

| Corner | Largest drift | Worst margin with it | Worst margin with 26 MHz (band tables) |
|---|---|---|---|
| tt | -22.3 MHz (band 7) | +13.7 MHz, band 5 | +10.0 MHz, band 5 |
| ss | -21.6 MHz (band 7) | -3.1 MHz, band 2 | -7.5 MHz, band 2 |
| ff | -17.8 MHz (band 7) | +28.7 MHz, band 4 | +20.5 MHz, band 4 |

The drift is now under the 26 MHz that sized the bands at every corner, and the rule holds at tt and ff. At ss it still fails by 3.1 MHz, because the taps sit lower at 125 C and the ss bands came out about 12 MHz narrower (listed as drift-rule). The drift is largest in the low bands, which carry the most bank capacitance.

## Cause of the drift

On the diode-stack taps of commit a73507e, `make drift` measured -37 to -44 MHz at tt and ff and -25 to -35 MHz at ss. A scratch deck at tt (band 7, code 8, vtune 0.60 V) with the bias block replaced by sources split the -44.1 MHz of band 7. With every output held at its -40 C value the core drifted -18.6 MHz, moving itail to its 125 C value added -22.7 MHz, vb2 and vb3 -1.9 MHz and the buffer and divider currents -0.4 MHz. itail rises by 64 % over the range and that rise holds the amplitude as the coil warms (with itail held the amplitude fell to 0.32 V at 125 C, below the level where quadrature is lost). The bias is therefore doing its job, and the drift is the core's own at a held amplitude. In the same deck at 125 C, lowering the gates of all three varactor groups by 100 mV raised band 7 by 18.3 MHz, and lowering the two tap groups alone by 8.5 MHz.

The taps therefore follow temperature. vo2 and vo3 are fixed multiples (4.09 and 3.16) of the gate-source drop of one weak-inversion device, which falls about 0.52 mV/K, so the taps fall 1.6 to 2.1 mV/K and the two tap groups lose capacitance as the die warms. At 25 C the taps sit within 2 mV of the diode stack's at tt, so the tt bands barely move, but at the corners' own temperatures they sit 94 to 120 mV lower at ss (125 C) and 46 to 58 mV higher at ff (-40 C). The lower ss taps narrow each ss band by about 12 MHz (see Design failures, section Oscillator).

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
- A run of the top varactor group with a temperature slope of its own (its gates stay at vdd).
