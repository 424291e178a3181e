# PFD, loop filter, hold switch and loop budget

## Design

**loopfilter.** R1 (4.7 kohm rppd, 2 um wide) in series with C1 (200 pF, 25 cap_cmim of 8 pF each) from in to vss, C2 (5.5 pF) on in, then R3 (8 kohm rppd, 1 um wide) to vtune and C3 (1.5 pF) on vtune. With the 0.6 pF of varactor that the oscillator adds on vtune, the R3 C3 pole is at 9.3 MHz at tt. We estimated wire loads of 60 fF on n1 (the C1 array is about 370 um on a side), 15 fF on in and 8 fF on vtune.

**Hold switch.** When hold is high, a single NMOS (30 um in 10 fingers, L = 0.13 um) ties vtune to vmid. The port list has neither vdd nor the complement of hold, so a transmission gate can't be built here. Its gate drive at ss is 0.57 V less a threshold raised by body effect, so we sized it for ss. At ss it is 504 ohm, or 6 % of R3. When hold is low its gate sits at least 0.3 V below both terminals, and its leakage into vtune stays below 26 pA at the window ends.

**pfd.** The netlist is as described in the note Reference buffer, PFD, charge pump and loop filter, section Design. We did not change it. Its reset pulse is 147 to 284 ps over the corners, which lies inside the plan's 140 to 300 ps. The ratio between ss and ff is 1.93 against the 2.14 the range allows, and the tt pulse (202 ps) is close to the range's geometric centre (205 ps). Resizing would therefore only move margin from one end of the range to the other.

**Pump code.** The band search counts the chosen band with vtune held at vmid, and the pump code is taken from that count through the table doc/pump_code.csv, written by `make pump-code`. Kvco follows the cube of the band's frequency, so we fit Kvco = k (f / 3 GHz)^3 to the Kvco of the lower and upper half-window of every band at tt, ss and ff (band tables of the qvco bench). k is set to the geometric centre of the lowest and highest ratio, which gives 204.8 MHz/V. The target product is the one that puts the closed-loop -3 dB point at 1.5 MHz at N 24 with the tt filter, 4 ns of sampling delay and the loop formula of bqs/loop.py. That product is 30899 uA MHz/V, so Icp R1 Kvco is 145.2 MHz. Each code covers the counted frequencies at which its Icp (90 uA + 10 uA x code) is nearest the ideal Icp in ratio.

| counted frequency (MHz) | code | Icp (uA) |
|---|---|---|
| 2780.8 to 2803.4 | 10 | 190 |
| 2803.4 to 2855.8 | 9 | 180 |
| 2855.8 to 2912.5 | 8 | 170 |
| 2912.5 to 2973.9 | 7 | 160 |
| 2973.9 to 3040.8 | 6 | 150 |
| 3040.8 to 3114.2 | 5 | 140 |
| 3114.2 to 3184.3 | 4 | 130 |

The table serves every corner. At the same counted frequency, ss Kvco is about 10 % below that of tt and ff, and in every ss band the upper half's Kvco is 14 to 17 % below the lower half's. Over the half-window Kvco of every band, Icp Kvco therefore lies between -14.1 % (ss, band 1, upper half) and +16.3 % (tt, band 6, lower half) of the target. The table is regenerated with `make pump-code` whenever the band tables change.

## Results

Every figure is from the schematic (mos, rppd and cap_cmim of the kit at the corner, 1 ngspice thread). The PFD and filter figures are from `make pfd CORNER=c` and `make loopfilter CORNER=c` at commit 49011a9 (the filter is unchanged since 2cd566b). Each PFD run took about 60 CPU-seconds, and each filter run about 4.

| figure | tt | ss | ff |
|---|---|---|---|
| reset pulse, both outputs high, zero offset (ps) | 201.7 | 284.0 | 147.4 |
| up / dn pulse, zero offset (ps) | 207.5 / 209.5 | 292.3 / 295.3 | 151.5 / 153.3 |
| up / dn pulse, ref leading by 100 ps (ps) | 298.0 / 198.2 | 378.8 / 280.1 | 244.8 / 145.0 |
| up / dn pulse, ref lagging by 100 ps (ps) | 196.5 / 299.5 | 277.2 / 381.4 | 143.5 / 246.0 |
| net width gain over leads of -20 to +20 ps | 1.031 | 1.035 | 1.026 |
| lowest net width gain between neighbouring leads | 1.017 | 1.017 | 1.015 |
| highest up or dn with en low (mV) | 0.34 | 0.41 | 0.27 |
| total capacitance at in, from the impedance at 10 kHz (pF) | 207.5 | 228.0 | 186.9 |
| R3 C3 pole with 0.6 pF on vtune (MHz) | 9.33 | 7.77 | 11.24 |
| vmid from the bias block's string (V) | 0.600 | 0.569 | 0.630 |
| hold switch on resistance, worse of vmid +-10 mV (ohm) | 321 | 504 | 179 |
| hold switch leakage, hold low, vtune at 0.3 V or vdd - 0.3 V (pA) | 10.3 | 14.5 | 25.7 |

The net width is the up pulse less the dn pulse, for div delayed behind ref by -20, -5, -2, 2, 5 and 20 ps. A dead zone would show as a gain near zero between neighbouring leads around zero. Instead the gain is 1.015 or more at every corner, down to 2 ps of lead. The pfd bench loads the outputs with the charge pump.

The loopfilter bench includes the bias block, so vmid is the value its resistor string sets at the corner. The bench forces vtune 10 mV above and 10 mV below that vmid and takes the switch resistance from the node voltages, because the switch current also moves vmid through the string's 5 kohm.

### Release of the PFD

With the reference source resting at mid supply, refbuf's first two inverters sit at their common trip point and its output inverter, whose trip point differs, leaves ref partway between the rails. The settling run released the PFD 10 ps into that state. At the hot corners the ref flip-flop then sets with no edge at all. With ref in the middle both its clock PMOS (xmr2) and its evaluate NMOS (xmr5) conduct, so rx charges through the precharge and clock PMOS, and once rx turns on xmr6, ry discharges and up rises. The operating point holds rx at 0, ry at vdd and rq at 0, so this is neither a spurious edge nor a wrong start state.

We showed this in a scratch deck with the settling run's start: the reference source at mid supply until 3.52 ns, a 50 ohm source resistance, refbuf, the PFD enabled at 10 ps, div from a PWL through sg13g2_buf_2, and the pump, filter and bias block as in the settling deck with cp starting at 0.625 V. These are schematic figures on the netlists of commit 95883d1 (unchanged in 66c4fed), from 26 ns runs of about 20 CPU-seconds each. The deck is not kept.

| case | ref at rest (V) | rx at 3.1 ns (V) | first rise of up (ns) | cp at 10 ns (V) |
|---|---|---|---|---|
| tt | 0.946 | -0.08 | 7.96, after the first ref edge | 0.632 |
| ss | 0.669 | 0.757 | 3.12, no ref edge | 0.717 |
| ff | 1.066 | -0.09 | 7.87, after the first ref edge | 0.633 |
| ss, -40 C | 0.763 | -0.09 | 8.04, after the first ref edge | 0.631 |
| ff, 125 C, 1.14 V | 0.811 | 0.835 | 2.50, no ref edge | 0.761 |

At ss rx reads 0.08, 0.26, 0.55 and 0.70 V at 0.5, 1, 2 and 2.8 ns, and ry falls from 1.12 V at 2 ns to 0.35 V at 3.1 ns. up crosses vdd/2 at 3.12 ns and falls at 9.42 ns, in the reset that follows the first divider edge. This matches the settling run (up at 3.12 ns, cp 0.715 V by 10 ns).

The blocks behave as designed with the reference running, so the fix is in the start and no netlist changed. In the same deck the source leaves mid supply at 3.62 ns, ref rises at about 7.9 ns and falls at about 11.9 ns, and en rises at 12.13 ns, half a period before the counted edge. The first period after the release then equals the next one at every corner and crossing.

| case | lead at the pins (ps) | up, first / next period (ps) | dn, first / next period (ps) | highest up / dn before the first ref edge (mV) |
|---|---|---|---|---|
| tt | 863 | 1071.4 / 1070.9 | 200.2 / 200.2 | 1.2 / 0.8 |
| ss | 805 | 1098.9 / 1098.9 | 282.0 / 282.0 | 1.1 / 0.8 |
| ff | 898 | 1050.1 / 1049.4 | 147.7 / 147.6 | 1.4 / 1.1 |
| ss, -40 C | 855 | 1140.7 / 1140.7 | 267.5 / 267.5 | 1.1 / 0.9 |
| ff, 125 C, 1.14 V | 845 | 1035.4 / 1034.8 | 188.2 / 188.1 | 1.2 / 0.9 |

Each up pulse is the lead plus the reset pulse, and dn is the reset pulse alone. The release time matters even with the reference running. At ss, en at 9.31, 10.51, 12.13, 14.01 and 15.31 ns gave the same first period. en at 8.21 ns, after a ref edge but before its divider edge, caught the divider edge alone and held dn high for 7.48 ns. en at 15.86 ns, 50 ps before the counted ref edge, missed that edge with the same result. So en must rise after the reset that follows a divider edge and well before the next ref edge. Half a period before the counted edge leaves 3 ns either side.

The pfd bench now carries a second PFD behind refbuf and a pump load. Its source rests at mid supply until 1.5 ns, runs one clean cycle, and en rises at 10.1 ns, 0.5 ns after the source's rising edge and 3.5 ns before the counted source edge. bqs/pump.py takes the time that up and dn spend above vdd/2 from the release to half a period after the first ref edge, and fails when either exceeds twice the 0.8 ns locked lead (1.6 ns) or when up or dn pass a tenth of vdd before that edge. These figures are from `make pfd CORNER=c` and `make pfd_crossings` on commit 66c4fed, about 1.5 CPU-minutes a case.

| case | reset pulse (ps) | lead at the pins (ps) | first period up / dn (ps) | highest up / dn before the first ref edge (mV) |
|---|---|---|---|---|
| tt | 206.1 | 857.0 | 1066 / 199.8 | 1.29 / 0.86 |
| ss | 290.1 | 773.9 | 1060 / 281.6 | 1.16 / 0.80 |
| ff | 151.5 | 908.9 | 1067 / 147.3 | 1.40 / 1.11 |
| ss, -40 C, 1.14 V | 276.7 | 826.6 | 1107 / 266.8 | 1.10 / 0.94 |
| ff, 125 C, 1.14 V | 192.4 | 843.9 | 1036 / 187.9 | 1.23 / 0.95 |

A copy of the bench with the settling run's start (en at 10 ps, the source at mid supply until 3.5 ns) fails at ss with up high for 6030 ps in the first period.

## Loop budget

`make budget CORNER=c` (or `make budget-all`) stacks the measured terms at one corner with the loop formula of bqs/loop.py. The filter comes from an AC run of blocks/loopfilter.sp at the corner, with 0.6 pF on vtune for the varactors. For each of 2.925, 3.0 and 3.075 GHz, the band is the one whose locked vtune lies nearest the window centre in the corner's band table, as the presets choose it. Kvco is the slope at that vtune, from a quadratic through the band's three points. The pump code comes from the table above, using the band's frequency at vmid. Each case is run at N 23.4 and 24.6 and at half a DAC step (5 uA) either way. Icp is taken from the pump DAC's table doc/icp_code_c.csv (up current at mid-window) when that file exists. Until then it is planned, with the reference matched to R1, so that Icp R1 = (90 uA + 10 uA x code) x 4.7 kohm at every corner. R1 is read from a copy of R1's rppd in the same run.

These are model figures (loop formula on the schematic filter and the schematic band tables) with planned Icp, from `make budget-all` at commit d4bfd6b. Each corner takes under a CPU-second.

| corner | Icp R1 Kvco (MHz) | crossover (MHz) | worst margin (deg) | -3 dB (MHz) |
|---|---|---|---|---|
| tt | 155.8 to 157.2 | 0.925 to 1.037 | 60.4 | 1.518 to 1.745 |
| ss | 130.3 to 146.6 | 0.769 to 0.959 | 59.3 | 1.256 to 1.642 |
| ff | 153.6 to 154.0 | 0.932 to 1.036 | 61.5 | 1.482 to 1.681 |

Over the three corners, Icp R1 Kvco at the chosen codes runs from -10.3 % (ss, 3.075 GHz, band 1 locked at 0.640 V) to +8.3 % (tt, 2.925 GHz) of the target. The -3 dB point stays inside 1.5 MHz +-25 %, and the margin stays at 55 degrees or more. The lowest margin is at ss, 2.925 GHz, N 23.4, half a step up.

The budget also prints the filter alone at 0.7, 1.0 and 1.3 times the plan's loop gain (188 uA x 161 MHz/V at N 24), so that R1 moves with the corner.

| corner | margin at x0.7 / x1.0 / x1.3 (deg) | -3 dB at x0.7 / x1.3 (MHz) |
|---|---|---|
| tt | 62.5 / 61.6 / 59.2 | 0.997 / 1.959 |
| ss | 62.3 / 59.0 / 55.0 | 1.138 / 2.201 |
| ff | 60.7 / 62.1 / 61.5 | 0.899 / 1.705 |

At ss the higher rppd and cap_cmim values lengthen every time constant by about 22 %, and the +30 % case falls to 55.0 degrees. In the stacked budget above, the matched pump reference takes the rppd part of that gain out again, because Icp falls as R1 rises.

## Not done yet

- The pump DAC table (doc/icp_code_c.csv) is not written yet, so Icp in the budget is planned.
- The bandwidth and phase-margin rows are judged by the model bench, which is not built. The budget is the loop formula, not a simulation of the loop.
- The filter was run at tt, ss and ff only, not at the crossings. The PFD bench was run at the crossings only on 66c4fed (section Release of the PFD).
- A reference that stops while the loop runs lets refbuf relax to its trip point through 60 kohm and 1 pF, and at ss and ff hot the PFD would then raise up with no edge. This was not simulated.
