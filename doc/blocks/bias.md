# bias

The bias block makes every reference current and bias voltage of the synthesiser from one beta-multiplier cell. A 10 uA beta multiplier (NMOS 1:4 with a 9.4 kohm rppd source resistor, PMOS mirror) is started by an rppd pull-up of 150 kohm that turns on an NMOS kicking the PMOS gate low, and the pull-up is shorted once the core current flows. A distribution branch copies 10 uA into a PMOS diode with a 25 kohm resistor in its drain, so the cascode gate vbpc sits 0.25 V below the mirror gate vbpo and every PMOS mirror device keeps about 0.25 V across it. The current outputs are cascoded PMOS mirrors of this branch.

## Gate levels

vb3 and vb2 come from a string that carries a cascoded copy of the unit (10.4 uA at tt, because the copy has 2 um fingers) and stands on a diode-connected NMOS (w 4 um, l 1 um, two fingers), so both levels move with the NMOS threshold. From the diode upwards the string holds:

- xrstart, the start-up lift of about 20 kohm, shorted by the NMOS switch xmnrun while run is high,
- xrrun, which sets the running level,
- 31 equal segments (rppd w 2 um, l lstep) that give taps 0 to 31.

vb3 is tap 16 and vb2 is the tap chosen by trim[4:0] through a binary tree of transmission gates, so code 16 gives vb2 = vb3. The tree carries no DC current. NMOS pass gates alone would have under 0.45 V of gate drive at the top taps at ss, hence the transmission gates. Because the lift sits below tap 0, run moves every tap by the same amount and vb2 - vb3 depends on the trim code alone.

The levels are set by three parameters at the top of the subcircuit. They are tt values in volts, and the resistor lengths are computed from them with the string current, the diode voltage and the switch drop measured at tt.

| Parameter | Default | Sets |
|---|---|---|
| vrun | 0.45 | vb3 with run high, V |
| vstart | 0.65 | vb3 with run low, V |
| vstep | 3m | vb2 - vb3 for one trim code, V |

Note that vrun must stay at or above 0.425 V at tt, where xrrun reaches its shortest length. A lower running level needs a wider diode. At ss and ff the levels and the step follow the diode and the beta multiplier's current, which is the intent, so they differ from the parameters (see Results).

## Followers

Each of vb2 and vb3 leaves the block through its own unity-gain buffer, and the two buffers are identical so that their offsets cancel in vb2 - vb3. The core gates load each output with two 10 kohm resistors, each into about 2.7 pF (the gate and its coupling capacitor), and rectify a few uA of DC at 3 GHz.

- The first stage is a folded cascode. An NMOS pair (w 20 um, l 1 um, 5 uA a side) in weak inversion keeps its 10 uA tail in saturation down to the lowest tap (0.40 V), and the fold leaves the pair's drains near 0.88 V. The fold's NMOS mirror is 4 um long for gain.
- The output stage is an NMOS common source (eight mirror devices, 40 uA standing) with a PMOS source of 40 uA. The source's gate is biased through 100 kohm from its own diode (vbsp, 1 pF) and coupled to the first stage through 0.5 pF, so the source works in class AB while the output rises. vbsp is a node of its own because, in a first version biased from vbn, the capacitive kicks disturbed the beta multiplier and every output for about 200 ns.
- Compensation is Miller, 0.5 pF with a 3 kohm zero resistor, and 1 pF on each output holds it at 3 GHz.

Each follower draws 67 uA from the supply at tt, and the shared source bias 11 uA.

## Tail code

itail sources (8 + code) x 10 uA, where code is amp[3:0] with amp0 the LSB, into the core's diode-connected NMOS. The base of eight units and the four binary bits are built from repeated unit PMOS devices with one 4 um finger, like the 100 uA outputs. Copies with the reference's 2 um fingers ran 4.4 % high. Each bit has its own cascode, whose gate a transmission gate connects to vbpc when the bit is set and a PMOS pulls to vdd otherwise, so every bit leaves through a cascode whatever the code.

## Other outputs

A window string of four equal 5 kohm rppd resistors gives vhigh, vmid and vlow (3 vdd/4, vdd/2, vdd/4). Its 5 kohm Thevenin resistance at vmid, with 1 pF on the node, is what holds the loop filter through the hold switch. It is small next to R1 plus R3 in the filter's own charging path. The outer resistors are shortened by the on-resistance of the enable switches, so the taps land on 0.30, 0.60 and 0.90 V.

The charge-pump reference forces vlow (vdd/4) across rcp, a 12 kohm rppd of width 2 um like the loop filter's R1, with a PMOS-input amplifier driving a cascoded PMOS, and a twice-as-wide cascoded PMOS copies the 25 uA into iref_cp. iref_cp is then vdd/4 divided by rcp times two, so Icp R1 is a resistor ratio times vdd.

en low pulls both PMOS gates to vdd and the NMOS gate to vss, opens the start-up pull-up and the window string, turns every output off and pulls vb2 and vb3 to vss.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| en | in | CMOS, low powers the block down |
| run | in | CMOS, low gives the start-up gate level, high the running level |
| trim0 to trim4 | in | CMOS, trim code, trim4 is the MSB, code 16 gives vb2 = vb3 |
| amp0 to amp3 | in | CMOS, tail code, amp0 is the LSB |
| vb3 | out | vstart or vrun, buffered, to the core gate resistors |
| vb2 | out | vb3 + (code - 16) vstep, buffered |
| vmid | out | vdd/2, 5 kohm source, 1 pF |
| vlow, vhigh | out | vdd/4 and 3 vdd/4 (0.30 and 0.90 V at 1.2 V) |
| iref_cp | out | 50 uA sourced into a diode-connected NMOS |
| itail | out | (8 + code) x 10 uA sourced into the core's diode-connected NMOS |
| iqbuf, idiv, idum | out | 100 uA each, sourced into a diode-connected NMOS |

## Results

Schematic figures from the testbench benches/bias.sp, one run a corner with `python3 -m bqs.spice benches/bias.sp --corner CORNER --dir build/bias/CORNER` (run folders build/bias/tt, build/bias/ss and build/bias/ff, results in bias_results.txt). `make bias CORNER=...` runs the same deck into build/biasdet/bias-CORNER. Corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, wcs passives) and ff (1.26 V, -40 C, bcs passives). The current outputs are loaded by diode-connected NMOS devices, itail by a copy of the core's own.

The bench loads vb2 and vb3 like the core: two 10 kohm rppd gate resistors each, into 0.3 pF gates that a 3 GHz, 0.5 V sine drives through 2.4 pF, plus 20 fF of wire. Both gates of an output are driven in phase, which is harder than the core's antiphase pair. The DC load test draws 20 uA from each output, then pushes 20 uA into it. Settling is counted from the run edge to the last time vb2 or vb3 is more than 1 mV (or 10 mV) from its final value, with the trim code at 31.

| Figure | tt | ss | ff |
|---|---|---|---|
| vb3, vb2 at code 0, run low (V) | 0.6496, 0.6016 | 0.7051, 0.6505 | 0.6100, 0.5648 |
| vb3, vb2 at code 16, run low (V) | 0.6496, 0.6496 | 0.7051, 0.7051 | 0.6100, 0.6100 |
| vb3, vb2 at code 31, run low (V) | 0.6496, 0.6945 | 0.7051, 0.7562 | 0.6100, 0.6523 |
| trim step, run low (mV) | 2.997 | 3.410 | 2.824 |
| vb2 - vb3 at code 16, run low (mV) | -0.0002 | 0.0152 | -0.0002 |
| follower offset at code 16, run low (mV) | 0.048 | 0.365 | -0.021 |
| vb3, vb2 at code 0, run high (V) | 0.4500, 0.4020 | 0.4784, 0.4228 | 0.4248, 0.3796 |
| vb3, vb2 at code 16, run high (V) | 0.4500, 0.4500 | 0.4784, 0.4784 | 0.4248, 0.4248 |
| vb3, vb2 at code 31, run high (V) | 0.4500, 0.4951 | 0.4784, 0.5304 | 0.4248, 0.4672 |
| trim step, run high (mV) | 3.002 | 3.472 | 2.827 |
| vb2 - vb3 at code 16, run high (mV) | 0.0000 | 0.0335 | 0.0001 |
| follower offset at code 16, run high (mV) | 0.020 | 0.320 | -0.045 |
| change of vb2, vb3 at 20 uA drawn, run low (mV) | -0.63, -0.63 | -0.86, -0.86 | -0.49, -0.49 |
| change of vb2, vb3 at 20 uA pushed in, run low (mV) | 0.45, 0.45 | 0.87, 0.87 | 0.35, 0.36 |
| change of vb2, vb3 at 20 uA drawn, run high (mV) | -0.67, -0.67 | -0.89, -0.89 | -0.53, -0.53 |
| change of vb2, vb3 at 20 uA pushed in, run high (mV) | 0.49, 0.49 | 0.87, 0.87 | 0.39, 0.39 |
| change of vb2, vb3 with the 3 GHz gate drive (mV) | 0.030, 0.014 | 0.045, 0.023 | 0.017, 0.005 |
| vb3 ripple with the 3 GHz drive in phase (mVpp) | 8.4 | 6.9 | 10.4 |
| settling to 1 mV after run rises, falls (ns) | 109, 112 | 135, 129 | 90, 93 |
| settling to 10 mV after run rises, falls (ns) | 52, 54 | 71, 75 | 39, 29 |
| supply current of one follower (uA) | 66.6 | 72.0 | 68.8 |
| shared source bias (uA) | 11.4 | 12.6 | 11.7 |
| supply power, tail code 2 (mW) | 0.888 | 0.864 | 0.984 |
| itail at code 2 (uA) | 99.9 | 105.9 | 102.1 |
| iqbuf, idiv, idum (uA) | 99.9 | 106.1 | 102.1 |
| iref_cp (uA) | 50.0 | 41.3 | 60.0 |
| vmid, vlow, vhigh (V) | 0.600, 0.300, 0.900 | 0.570, 0.286, 0.854 | 0.631, 0.315, 0.947 |
| start-up, itail passes 90 uA (us, supply ramp ends at 1 us) | 0.93 | 0.93 | 0.90 |
| supply current with en low (nA) | 10 | 191 | 4 |

The trim step is (vb2 at code 31 - vb2 at code 0)/31. The offset is vb2 - vb3 at code 16, which the two matched followers hold within 0.04 mV at every corner, and the follower offset is the output less its string tap.

| Tail code | tt (uA, error %) | ss (uA, error %) | ff (uA, error %) |
|---|---|---|---|
| 0 | 79.9, -0.1 | 84.8, +6.0 | 81.7, +2.1 |
| 1 | 89.9, -0.1 | 95.4, +6.0 | 91.9, +2.1 |
| 2 | 99.9, -0.1 | 105.9, +5.9 | 102.1, +2.1 |
| 3 | 109.9, -0.1 | 116.5, +5.9 | 112.3, +2.1 |
| 4 | 119.8, -0.1 | 127.0, +5.9 | 122.5, +2.1 |
| 5 | 129.8, -0.1 | 137.5, +5.8 | 132.7, +2.1 |
| 6 | 139.8, -0.2 | 148.0, +5.7 | 142.9, +2.1 |
| 7 | 149.8, -0.2 | 158.5, +5.7 | 153.1, +2.0 |
| 8 | 159.7, -0.2 | 168.9, +5.6 | 163.3, +2.0 |
| 9 | 169.7, -0.2 | 179.3, +5.5 | 173.5, +2.0 |
| 10 | 179.7, -0.2 | 189.6, +5.3 | 183.7, +2.0 |
| 11 | 189.6, -0.2 | 199.9, +5.2 | 193.9, +2.0 |
| 12 | 199.6, -0.2 | 210.1, +5.1 | 204.1, +2.0 |
| 13 | 209.6, -0.2 | 220.3, +4.9 | 214.3, +2.0 |
| 14 | 219.5, -0.2 | 230.3, +4.7 | 224.4, +2.0 |
| 15 | 229.5, -0.2 | 240.3, +4.5 | 234.6, +2.0 |
| smallest step | 9.96 | 9.99 | 10.19 |

Mismatch was run at tt only, in ten samples of benches/bias_offset.sp (`python3 -m bqs.spice benches/bias_offset.sp --corner tt --seed N --dir build/bias/offset-tt-N`, N from 1 to 10). At code 16 vb2 - vb3 has a mean of -0.2 mV and a standard deviation of 3.3 mV, from -7.3 to +4.5 mV, the same for both run levels within 0.4 mV. This is the random offset of the two followers, about one trim step, and the quadrature trim absorbs it at the cost of a few codes of range. The first sizing of the input pair (w 10 um, l 0.5 um) gave 4.9 mV.

Settling of vb2 and vb3 to 1 mV takes 90 to 135 ns, longer than the few tens of ns we aimed for. The followers must recharge the core's gate networks (10 kohm into 2.7 pF, 27 ns), which draw 40 uA at the edge and still a few uA 100 ns later, and at a few MHz the followers' output resistance is some hundred ohms. The gate voltages themselves need about 140 ns to come within 1 mV however stiff the followers are.
