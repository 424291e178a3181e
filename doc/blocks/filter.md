# PFD, loop filter, hold switch and loop budget

## Design

**loopfilter.** R1 (4.7 kohm rppd, 2 um wide) in series with C1 (200 pF, 25 cap_cmim of 8 pF each) from in to vss, C2 (4.5 pF, 54.8 um square) on in, then R3 (5 kohm rppd, 1 um wide and 19.3 um long) to vtune and C3 (1.0 pF, 25.8 um square) on vtune. The running oscillator holds 1.4 to 3.2 pF on vtune (section Oscillator load on vtune), more than C3, so the last pole is set mostly by R3 and the varactors. Over the tt window it lies at 8.0 to 12.6 MHz, and C2 with R1 puts a pole at 7.7 MHz. We estimated wire loads of 60 fF on n1 (the C1 array is about 370 um on a side), 15 fF on in and 8 fF on vtune.

The first values (C2 5.5 pF, R3 8 kohm, C3 1.5 pF) were sized for 0.6 pF of varactor. With the measured C(vtune) they keep only 54.4, 53.8 and 55.2 degrees at tt, ss and ff (`make budget-all` at commit cf2bb57). A lower R3 moves the last pole back up, and smaller C2 and C3 keep the -3 dB point where the pump codes put it. R1 and C1 are unchanged, because Icp R1 Kvco sets the crossover and the pump codes were made for that R1. A sweep of C2 (3.5 to 5.5 pF), R3 (3 to 6 kohm) and C3 (0.5 to 1.25 pF) with the loop formula found up to 5 degrees more margin at R3 = 3 kohm, but only with the ss -3 dB point 0.5 to 4 % above 1.125 MHz and 4 to 9 dB more reference spur. The sweep was a scratch script (not kept) on the tt C(vtune) table at every corner, with the kit's corner factors for rppd and cap_cmim. We kept C2 4.5 pF, R3 5 kohm and C3 1.0 pF, which leave the -3 dB range 7.6 % or more inside both limits.

**Hold switch.** When hold is high, a single NMOS (30 um in 10 fingers, L = 0.13 um) ties vtune to vmid. The port list has neither vdd nor the complement of hold, so a transmission gate can't be built here. Its gate drive at ss is 0.57 V less a threshold raised by body effect, so we sized it for ss. At ss it is 504 ohm, or 10 % of R3. When hold is low its gate sits at least 0.3 V below both terminals, and its leakage into vtune stays below 26 pA at the window ends.

**pfd.** The netlist is as described in the note Reference buffer, PFD, charge pump and loop filter, section Design. We did not change it. Its reset pulse is 147 to 284 ps over the corners, which lies inside the plan's 140 to 300 ps. The ratio between ss and ff is 1.93 against the 2.14 the range allows, and the tt pulse (202 ps) is close to the range's geometric centre (205 ps). Resizing would therefore only move margin from one end of the range to the other.

**Pump code.** The band search counts the chosen band with vtune held at vmid, and the pump code is taken from that count through the table doc/pump_code.csv, written by `make pump-code`. Kvco follows the cube of the band's frequency, so we fit Kvco = k (f / 3 GHz)^3 to the Kvco at each band's locks in each corner's gain table: every target from 2.925 to 3.075 GHz in 1 MHz steps goes to the band that the presets choose, and each band gives its lowest and highest Kvco over the vtunes where it locks (from the quadratic through the three table points nearest each). The gain tables are the whole deck's (doc/kvco_whole_CORNER.csv, `make kvco-bands`, seven points a band over the window for every band that the budget's nine targets choose). k is set to the geometric centre of the lowest and highest ratio over every corner's locks, which gives 216.8 MHz/V. The target product is the one that puts the closed-loop -3 dB point at 1.5 MHz at N 24 with the tt filter, the tt C(vtune) at vmid (2.054 pF), 4 ns of sampling delay and the loop formula of bqs/loop.py. That product is 31324 uA MHz/V, so Icp R1 Kvco is 147.2 MHz. Each code covers the counted frequencies at which its Icp (90 uA + 10 uA x code) is nearest the ideal Icp in ratio, and the table reaches 50 MHz past the counts of every band of the band tables and the whole deck's tables, since the band search can choose any band.

| counted frequency (MHz) | code | Icp (uA) |
|---|---|---|
| 2780.8 to 2814.6 | 9 | 180 |
| 2814.6 to 2870.4 | 8 | 170 |
| 2870.4 to 2930.9 | 7 | 160 |
| 2930.9 to 2996.9 | 6 | 150 |
| 2996.9 to 3069.2 | 5 | 140 |
| 3069.2 to 3149.1 | 4 | 130 |
| 3149.1 to 3184.3 | 3 | 120 |

The table serves every corner and is made again whenever a gain table changes. At the budget's nine targets ss Kvco runs 10 to 29 % below tt's (191 to 227 MHz/V against 236 to 270), because ss's steepest part of the S lies at 0.39 to 0.48 V, below its locks (the note Closed loop on transistors, section Band gain from the whole deck). Over every band's locks Icp Kvco therefore lies between -14.6 % (ss, band 1) and +22.5 % (ff, band 6) of the target (`make pump-code` on commit 43914cd). With the three-point tables of commit ff1ec2d and the half-window gains the table read -10.3 to +16.2 %, but those tables read the gain at the lock 7 to 13 % low.

## Oscillator load on vtune

The varactors' drains and sources sit on vtune, and their gates are AC-coupled to the tanks and biased through 20 kohm from vdd and the two taps. The gates settle in 22 to 46 ns, so at the loop's frequencies each gate's mean stays on its bias node while vtune moves, and the filter sees the change of the varactors' mean charge per volt of vtune with those means held. The gates swing about 0.45 V each way with the tanks, so this is not the capacitance at rest. The tank amplitude also rises with vtune at a fixed code (0.507 to 0.575 V single-ended over the tt window), and the charge follows it.

`make cvtune CORNER=c` (bqs/cvtune.py) measures it in four steps:

1. The loaded oscillator of the qvco bench (every tank load, the bias block, the corner's amplitude code, seq low) is started at mid-window from its operating point, and again held at the first run's offsets, as the loop bench's running start does. The slow nodes (core gates, tail filter, varactor gates) are set where a line through the two runs puts each offset at zero.
2. From that state, one 6.2 ns run at each of seven vtune points from 0.30 V to vdd - 0.30 V records the twelve gate waveforms over the whole cycles from 3 to 6 ns. Each waveform's mean is moved onto its bias node's mean, because in steady state no mean current flows in a gate resistor. The core gates (about 110 ns) and the tail filter (about 4 us) keep the mid-window state at every point, as they do at the loop's frequencies.
3. Copies of the twelve varactors, each gate driven by its recorded waveform, go through the seven points in one short run while a source steps vtune from point to point. The mean charge that source has delivered over each point's cycles is the varactors' charge there, and its slope over vtune (second-order differences) is their capacitance. The copies see the core's own terminal voltages, so no capacitance table or quasi-static average enters.
4. The whole oscillator at rest gives its capacitance on vtune from an AC run at 1 kHz, and the same copies at their rest gate levels give the varactors' share. The rest (5 to 8 fF, mostly the detector's follower gates) is added to the slope.

No run reads anything within five time constants of a step it made. The oscillator runs start from held slow nodes, the gate means are taken from their bias nodes, and the copies have no slow node. The runs go two at a time.

The tables below are schematic figures from `make cvtune CORNER=c` at commit 5abe95a, committed as doc/cvtune_c.csv in cf2bb57. The band is the one that serves 3.0 GHz (3 at tt, 2 at ss, 4 at ff) and the amplitude code is the qvco run's (8, 12, 6). A run took 4.25, 3.39 and 4.54 CPU-minutes at tt, ss and ff. Band 2 at tt gives the same figures within 0.3 % (`python -m bqs.cvtune --corner tt --band 2 --code 8` at commit 09451fd).

| point | tt vtune (V) | tt C (pF) | tt at rest (pF) | ss vtune (V) | ss C (pF) | ss at rest (pF) | ff vtune (V) | ff C (pF) | ff at rest (pF) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.300 | 2.952 | 3.057 | 0.300 | 2.623 | 2.625 | 0.300 | 3.216 | 3.423 |
| 2 | 0.400 | 2.616 | 2.709 | 0.390 | 2.360 | 2.318 | 0.410 | 2.878 | 2.974 |
| 3 | 0.500 | 2.309 | 2.328 | 0.480 | 2.119 | 2.157 | 0.520 | 2.523 | 2.556 |
| 4 | 0.600 | 2.054 | 2.155 | 0.570 | 1.912 | 2.029 | 0.630 | 2.201 | 2.294 |
| 5 | 0.700 | 1.838 | 1.926 | 0.660 | 1.731 | 1.808 | 0.740 | 1.946 | 2.121 |
| 6 | 0.800 | 1.652 | 1.363 | 0.750 | 1.581 | 1.391 | 0.850 | 1.730 | 1.543 |
| 7 | 0.900 | 1.481 | 1.036 | 0.840 | 1.447 | 1.070 | 0.960 | 1.534 | 1.041 |

The swing smooths the rest curve, whose step near vdd - 0.4 V is where the top group's gates, biased at vdd, leave inversion. `bqs.cvtune.fit` gives C(v) = cv0 + cv1 (v - vc) + cv2 (v - vc)^2 about mid-window for the behavioural oscillator's vtune pin:

| corner | vc (V) | cv0 (pF) | cv1 (pF/V) | cv2 (pF/V^2) | largest residual (fF) |
|---|---|---|---|---|---|
| tt | 0.60 | 2.057 | -2.434 | 1.790 | 9.5 |
| ss | 0.57 | 1.913 | -2.172 | 1.691 | 4.0 |
| ff | 0.63 | 2.216 | -2.571 | 1.512 | 22.8 |

**Direct check.** `python -m bqs.cvtune --corner tt --band 2 --code 8 --direct V` starts two runs from the held state at V, steps vtune by 20 mV at 5 ns in one of them, and follows the difference of the charge the vtune source has delivered. It ran at V = 0.59 and 0.79 at commit 09451fd, about 30 CPU-minutes each. The method gives 2.059 and 1.655 pF at 0.60 and 0.80 V for the same band.

| after the step (ns) | 1.5 | 61.5 | 111.5 | 221.5 | end, 230 to 240 |
|---|---|---|---|---|---|
| C from 0.59 to 0.61 V (pF) | 1.858 | 2.010 | 2.059 | 2.130 | 2.141 |
| C from 0.79 to 0.81 V (pF) | 1.511 | 1.590 | 1.556 | 1.484 | 1.474 |

Right after the step the gates still float and share the charge with their coupling capacitors. The charge then rises with the gates' time constants, and after they have settled it goes on drifting, by about +0.65 pF a microsecond at 0.60 V and -0.65 pF a microsecond at 0.80 V, still at the end of the runs. We did not find the source of the drift. In a scratch pair of 125 ns runs at 0.79 V with the slow nodes saved (not kept), the tail filter moved 0.07 mV after the step, and the quadrature phase was still settling from -92.0 to -90.5 degrees over the first 120 ns in both runs. A 14 mV offset on the core gates moved the varactors' charge by only 1.8 fC in another scratch run. Against the step, the method reads 2 and 4 % high at 60 ns, 0 and 6 % high at 110 ns, and 4 % low and 12 % high at the end. At the crossover (0.8 to 1.1 MHz) a radian lasts 145 to 200 ns, where the step reads 2.08 to 2.10 pF at 0.60 V and 1.51 to 1.53 pF at 0.80 V, so the table overstates the load there by up to 10 %, which lowers the margin. The budget below keeps 59.6 degrees or more with the whole table scaled by 0.85 or 1.15.

## Results

Every figure is from the schematic (mos, rppd and cap_cmim of the kit at the corner, 1 ngspice thread). The PFD figures are from `make pfd CORNER=c` at commit 49011a9, and the filter figures from `make loopfilter CORNER=c` at commit 09451fd, with 2.05 pF on vtune for the oscillator (tt at mid-window). Each PFD run took about 60 CPU-seconds, and each filter run 4 to 5.

| figure | tt | ss | ff |
|---|---|---|---|
| reset pulse, both outputs high, zero offset (ps) | 201.7 | 284.0 | 147.4 |
| up / dn pulse, zero offset (ps) | 207.5 / 209.5 | 292.3 / 295.3 | 151.5 / 153.3 |
| up / dn pulse, ref leading by 100 ps (ps) | 298.0 / 198.2 | 378.8 / 280.1 | 244.8 / 145.0 |
| up / dn pulse, ref lagging by 100 ps (ps) | 196.5 / 299.5 | 277.2 / 381.4 | 143.5 / 246.0 |
| net width gain over leads of -20 to +20 ps | 1.031 | 1.035 | 1.026 |
| lowest net width gain between neighbouring leads | 1.017 | 1.017 | 1.015 |
| highest up or dn with en low (mV) | 0.34 | 0.41 | 0.27 |
| total capacitance at in, from the impedance at 10 kHz (pF) | 207.4 | 227.8 | 187.0 |
| R3 C3 pole with 2.05 pF on vtune (MHz) | 10.28 | 8.89 | 11.88 |
| vmid from the bias block's string (V) | 0.600 | 0.569 | 0.631 |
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

This section records the first netlists. The blocks now carry the mend: refbuf's squaring inverter trips above the first inverter's bias, so a stopped input leaves ref low, and the PFD takes en on the falling edge of ref and holds both outputs low once a reference is lost. The release and the lost reference are now run with the sequencer's timing (note Reference buffer, PFD, charge pump and loop filter, section Rest, release and a lost reference).

## Loop budget

`make budget CORNER=c` (or `make budget-all`) stacks the measured terms at one corner with the loop formula of bqs/loop.py. The bands come from the corner's whole-deck gain table (doc/kvco_whole_c.csv, `make kvco-bands`), and the budget prints which file. For each of nine targets, N 23.4 to 24.6 in steps of 0.15 (2.925 to 3.075 GHz), the band is the one whose locked vtune lies nearest the window centre in that table, as the presets choose it. Kvco is the slope at that vtune, from a quadratic through the band's three table points nearest it, and C(vtune) is the corner's table read linearly at that vtune. The filter comes from an AC run of blocks/loopfilter.sp at the corner with that capacitance on vtune, one run for each capacitance. The pump code comes from the table above, using the band's frequency at vmid, and Icp is the up current at mid-window in the pump DAC's table doc/icp_code_c.csv. Each case is run at N 23.4 and 24.6 and at half a DAC step (5 uA) either way. A missing or unreadable C(vtune) or gain table stops the budget.

These are model figures (loop formula on the schematic filter, the whole deck's schematic gain tables, the schematic pump tables and the measured C(vtune)) from `make budget-all` on commit 43914cd. The three corners took about 8 CPU-seconds together.

| corner | C(vtune) at the rows (pF) | Icp R1 Kvco (MHz) | crossover (MHz) | worst margin (deg) | -3 dB (MHz) |
|---|---|---|---|---|---|
| tt | 2.025 to 2.240 | 165.8 to 179.9 | 0.973 to 1.169 | 59.1 | 1.601 to 1.991 |
| ss | 1.655 to 2.116 | 125.6 to 152.1 | 0.748 to 0.995 | 60.0 | 1.171 to 1.680 |
| ff | 2.064 to 2.395 | 175.0 to 184.7 | 1.044 to 1.211 | 59.7 | 1.709 to 2.027 |

| corner | worst margin | lowest -3 dB | highest -3 dB |
|---|---|---|---|
| tt | 2.98125 GHz, band 3 at 0.540 V, N 23.4, half a step up | 3.05625 GHz, band 1 at 0.527 V, N 24.6, half a step down | as the worst margin |
| ss | 2.94375 GHz, band 3 at 0.500 V, N 23.4, half a step up | 3.075 GHz, band 1 at 0.706 V, N 24.6, half a step down | as the worst margin |
| ff | 2.98125 GHz, band 4 at 0.589 V, N 23.4, half a step up | 2.94375 GHz, band 5 at 0.564 V, N 24.6, half a step down | 2.925 GHz, band 6 at 0.618 V, N 23.4, half a step up |

Every row holds 59.1 degrees or more. The -3 dB point runs from 1.171 to 2.027 MHz: ss keeps 4.1 % above the lower limit, but tt and ff pass the upper one by 6.2 and 8.1 %. The pump-code table is centred on all three corners, and at the same target ss Kvco runs 10 to 29 % below tt's (section Design, Pump code), so the spread of the -3 dB points, a ratio of 1.73, is wider than the row's 1.67 and no single table holds every corner. With the three-point gain tables of commit ff1ec2d, which read the gain at the lock 7 to 13 % low, the same budget read 1.538 to 1.856, 1.248 to 1.626 and 1.532 to 1.736 MHz. The first filter with the band tables keeps 54.4, 53.8 and 55.2 degrees (`make budget-all` at commit cf2bb57). With every C(vtune) table scaled by 0.85 or 1.15 (the same budget at commit 09451fd with `--cvtune` on scaled copies, not kept), the worst margin was 59.6 to 61.8 degrees and the -3 dB range 1.212 to 1.741 MHz.

The budget also prints the filter alone at 0.7, 1.0 and 1.3 times the plan's loop gain (188 uA x 161 MHz/V at N 24), with the lowest and the highest C(vtune) of the corner's table, so that R1 moves with the corner.

| corner | C(vtune) (pF) | margin at x0.7 / x1.0 / x1.3 (deg) | -3 dB at x0.7 / x1.3 (MHz) |
|---|---|---|---|
| tt | 1.481 | 64.1 / 63.8 / 61.9 | 0.972 / 1.904 |
| tt | 2.952 | 61.1 / 59.8 / 57.2 | 1.008 / 1.933 |
| ss | 1.447 | 64.7 / 62.2 / 58.8 | 1.098 / 2.170 |
| ss | 2.623 | 61.7 / 58.5 / 54.6 | 1.133 / 2.147 |
| ff | 1.534 | 61.7 / 63.5 / 63.2 | 0.885 / 1.661 |
| ff | 3.216 | 58.7 / 59.5 / 58.4 | 0.915 / 1.722 |

At ss the higher rppd and cap_cmim values lengthen every time constant by about 22 %, and the +30 % case with the largest C(vtune) falls to 54.6 degrees. In the stacked budget the matched pump reference takes the rppd part of that gain out again, because Icp falls as R1 rises.

## Reference spur

The pump's sink draws Isink (0.1 Icp) all the time, and at lock a net up pulse of about Isink T / Icp (0.8 ns) puts the same charge back once a reference period T. The fundamental of that current at 125 MHz is about 2 Isink, and it flows mostly into C2, whose 283 ohm at tt is far below R1 and R3. R3 and C3 with the varactors divide it again by 1 + j w R3 (C3 + C(vtune)), about 12 at 125 MHz. The ripple of amplitude Vr on vtune frequency-modulates the oscillator with index Kvco Vr / fref, and each first sideband sits at 20 log(Kvco Vr / 2 fref) dBc.

By this formula (evaluated in a scratch script, not kept), with each corner's rppd and cap_cmim factors, the sink and Kvco of each budget row and its C(vtune), the worst row gives -64.2 dBc at tt (3.0 GHz, 15.0 uA, 221 MHz/V, 0.70 mV of ripple), -67.8 dBc at ss and -61.2 dBc at ff (3.075 GHz, 15.9 uA, 234 MHz/V, 0.93 mV). The first filter gives -71.2, -75.0 and -68.1 dBc by the same estimate, so the new values cost about 7 dB and leave 19 dB against the -42 dBc limit. The estimate leaves out the pump's up and down mismatch, the PFD's reset pulses and any leakage, so the ref_spur row still needs its PFD and pump bench.

## Not done yet

- The bandwidth and phase-margin rows are judged by the model bench, which is not built. The budget is the loop formula, not a simulation of the loop.
- The filter was run at tt, ss and ff only, not at the crossings. The PFD benches were run at the crossings (note Reference buffer, PFD, charge pump and loop filter, section Rest, release and a lost reference).
- The reference spur is a hand estimate. The ref_spur row's PFD and pump bench is not built.
- C(vtune) is measured at one band a corner, from the schematic. The drift that the direct check shows after the gates settle is not explained, and the direct check ran at tt only.
- One pump-code table, addressed by the count alone, cannot hold the -3 dB point inside the row at every corner: the budget reaches 1.991 and 2.027 MHz at tt and ff (section Loop budget). A code that follows the band's gain is not built.
