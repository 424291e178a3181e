# bias

The bias block makes every reference current and bias voltage of the synthesiser from one beta-multiplier cell. A 10 uA beta multiplier (NMOS 1:4 with a 9.4 kohm rppd source resistor, PMOS mirror) is started by an rppd pull-up of 150 kohm that turns on an NMOS kicking the PMOS gate low, and the pull-up is shorted once the core current flows. A distribution branch copies 10 uA into a PMOS diode with a 25 kohm resistor in its drain, so the cascode gate vbpc sits 0.25 V below the mirror gate vbpo and every PMOS mirror device keeps about 0.25 V across it. itail and the trim string's current are cascoded PMOS mirrors of this branch. iref_cp and the CML bias currents (iqbuf, idiv and idum) come from a bandgap of their own.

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

- The first stage is a folded cascode. An NMOS pair (w 20 um, l 1 um, 20 uA a side) keeps its 40 uA tail (32/1 um) in saturation down to the lowest tap (0.40 V), and the fold, fed by 30 uA sources, leaves the pair's drains near 0.88 V. The tails take their gate from a diode of their own (vbnf, 1 pF) and the fold sources from vbsp, because the larger tails on vbn kicked it by 2.7 mV when run toggled.
- The output stage is an NMOS common source (eight 2/1 um mirror devices, 80 uA standing) with a PMOS source of 80 uA. The source's gate is biased through 100 kohm from its own diode (vbsp, 1 pF) and coupled to the first stage through 0.5 pF, so the source works in class AB while the output rises. vbsp is a node of its own because, in a first version biased from vbn, the capacitive kicks disturbed the beta multiplier and every output for about 200 ns.
- Compensation is Miller, 0.5 pF with a 3 kohm zero resistor, and 1 pF on each output holds it at 3 GHz.

The output resistance is 16 ohm at DC and 27 ohm at 1 MHz at tt (204 ohm at 1 MHz with the first, 4 um long output stage), because the core's gate networks draw 40 uA when run toggles and still about 5 uA 180 ns later.

## Tail code

itail sources (8 + code) x 10 uA, where code is amp[3:0] with amp0 the LSB, into the core's diode-connected NMOS. The base of eight units and the four binary bits are built from repeated unit PMOS devices with one 4 um finger, like the 100 uA outputs. Copies with the reference's 2 um fingers ran 4.4 % high. Each bit has its own cascode, whose gate stays on vbpc, and two PMOS switches after it steer the bit's current into itail when the bit is set and into a dump diode (a copy of the core's) otherwise. The first version switched each cascode gate between vbpc and vdd, which kicked vbpo by up to 20 mV at every code step and left the string taps a few mV low for about 100 ns after the count.

## Pump reference and code

The pump reference is a current-mode bandgap of its own, because Icp R1 sets the loop gain and must follow neither the supply nor the rppd corner. Two PMOS branches of 10 uA feed node ba, where one pnpMPA diode (xqa) sits beside rb, and node bb, where ra leads to eight pnpMPA in parallel beside a second rb. An NMOS-input amplifier (8/2 um pair on a 10 uA tail from vbn, PMOS mirror load) drives the common PMOS gate vgcp until ba equals bb. Vbe then lies across both rb and Vt ln 8 across ra, so each branch carries Vbe/rb + Vt ln 8/ra. That is a bandgap voltage of about 1.2 V over rb (121 kohm), and ra (15.8 kohm) sets the PTAT share for a flat product with temperature. The current depends only on the diodes and resistors, so it does not follow vdd. rb and ra are rppd of width 2 um like R1, so Icp R1 is a ratio of rppd lengths times the bandgap voltage.

The amplifier's inputs sit at Vbe (0.63 to 0.87 V), so the NMOS pair keeps its tail in saturation at every corner, which a PMOS pair could not do at ff and -40 C. The mirror load has the DAC units' current density, so its diode sits at vgcp and the amplifier's systematic offset stays under 2.4 mV. The branch and DAC devices are 8/2 um units (3.33 uA each). With the first 4/2 um units the amplifier's pair ran out of drain voltage at 1.08 V, ss and -40 C (7 mV of offset). The bandgap also rests with no current, so a sense copy of one unit is compared with a 1.2 uA sink from vbn, and while the copy carries less, a NOR of the sense node and enb turns on a weak NMOS that pulls vgcp low. en low pulls vgcp to vdd and the sense node low.

iref_cp is (9 + code) units, where code is icp[3:0] with icp0 the LSB: nine units always on and binary bits of 1, 2, 4 and 8 units, so the pump's 1:3 mirror gives Icp = 90 uA + 10 uA x code at tt. Each bit is steered by a PMOS pair into iref_cp or into a dump diode of the pump reference's density, so an off bit's drain stays near the iref_cp level. The units have no cascode. Their drains sit at the pump's reference diode (about 0.4 to 0.5 V), and the branch devices' drains at Vbe, and both move with vdd alike.

## CML currents

iqbuf, idiv and idum bias the CML input stages of the quadrature buffer, the divider's first cell and the Q core's dummy cell. They are mirrored from the pump reference's bandgap, so each is a bandgap voltage over an rppd resistor and moves only with the rppd corner. A beta multiplier's current goes as one over mobility times rppd squared. When these outputs were copies of it they gave 63 uA at ss, wcs, -40 C and 1.14 V and 148 uA at ff, bcs, 125 C and 1.14 V (operating points of the bias block of commit 497759c in scratch decks, not kept), and the divider's first cell lost edges at the low end (see Design failures, section Divider path and modulator).

- Three DAC units on vgcp (10 uA at tt) feed an NMOS diode (2/1 um), and a copy of it sinks a cascoded PMOS diode built like the distribution branch, a 4/1 um unit under a 4/0.5 um cascode with 12 kohm of rppd between the mirror gate vbro and the cascode gate vbrc. The drop is a bandgap current times rppd, so it is 0.12 V at every corner.
- The outputs are cascoded units of one 4 um finger: twelve for iqbuf (120 uA at tt) and thirteen each for idiv and idum (130 uA at tt). idum matches idiv so that both cores see the same CML input.
- The NMOS pair's drains sit at different levels (the diode at its gate voltage, the copy at vbrc), so the copy runs up to 4 % short (ss, -40 C) and 6 % long (ff, -40 C) against the DAC units, in operating points of scratch decks with ammeters in the branch. With 25 kohm between the PMOS gates it ran 9 % short at ss and -40 C.

en low pulls vbro to vdd and the NMOS diode to vss, so the outputs are off.

The outputs at the corners and crossings, from `make bias` and `make bias_crossings` on commit 1cd8448 (schematic, each output into a copy of the diode that takes it in the top). itail at code 2 is a copy of the beta multiplier for comparison.

| Corner | temperature, supply, passives | iqbuf (uA) | idiv, idum (uA) | itail at code 2 (uA) |
|---|---|---|---|---|
| tt | 25 C, 1.2 V, typ | 122.3 | 132.2 | 99.9 |
| ss | 125 C, 1.14 V, wcs | 105.1 | 113.6 | 105.9 |
| ff | -40 C, 1.26 V, bcs | 144.4 | 156.2 | 102.1 |
| ss crossing | -40 C, 1.14 V, wcs | 105.6 | 114.2 | 63.0 |
| ff crossing | 125 C, 1.14 V, bcs | 136.2 | 147.2 | 147.7 |
| ss, passives crossed | -40 C, 1.14 V, bcs | 127.5 | 137.7 | 80.9 |
| ff, passives crossed | 125 C, 1.14 V, wcs | 113.4 | 122.7 | 120.8 |

The divider counts every modulus right with these currents at all seven (the note Multi-modulus divider, section Cycle counts). At ss and -40 C itail at code 2 is 63 uA, so the bench's start-up figure (itail passing 90 uA) is not reached there, and the tail code's range at that crossing has not been run with the oscillator.

## Other outputs

A window string of four equal 5 kohm rppd resistors gives vhigh, vmid and vlow (3 vdd/4, vdd/2, vdd/4). Its 5 kohm Thevenin resistance at vmid, with 1 pF on the node, is what holds the loop filter through the hold switch. It is small next to R1 plus R3 in the filter's own charging path. The outer resistors are shortened by the on-resistance of the enable switches, so the taps land on 0.30, 0.60 and 0.90 V.

en low pulls both PMOS gates to vdd and the NMOS gate to vss, opens the start-up pull-up and the window string, turns every output off and pulls vb2 and vb3 to vss.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| en | in | CMOS, low powers the block down |
| run | in | CMOS, low gives the start-up gate level, high the running level |
| trim0 to trim4 | in | CMOS, trim code, trim4 is the MSB, code 16 gives vb2 = vb3 |
| icp0 to icp3 | in | CMOS, pump code, icp0 is the LSB |
| amp0 to amp3 | in | CMOS, tail code, amp0 is the LSB |
| vb3 | out | vstart or vrun, buffered, to the core gate resistors |
| vb2 | out | vb3 + (code - 16) vstep, buffered |
| vmid | out | vdd/2, 5 kohm source, 1 pF |
| vlow, vhigh | out | vdd/4 and 3 vdd/4 (0.30 and 0.90 V at 1.2 V) |
| iref_cp | out | (9 + code) x 10/3 uA at tt, sourced into the pump's diode-connected NMOS |
| itail | out | (8 + code) x 10 uA sourced into the core's diode-connected NMOS |
| iqbuf | out | 120 uA at tt, a bandgap voltage over rppd, sourced into quadbuf's diode-connected NMOS |
| idiv, idum | out | 130 uA at tt each, a bandgap voltage over rppd, sourced into the diode-connected NMOS of div23_cml (the divider's and the Q core's dummy) |

## Results

Schematic figures from the testbench benches/bias.sp, run by `make bias CORNER=tt` (then ss, ff) on commit 1cd8448, about 4 CPU-minutes a corner (run folders build/biasdet/bias-CORNER, results in bias_results.txt). Corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, wcs passives) and ff (1.26 V, -40 C, bcs passives). itail, iqbuf, idiv and idum go into copies of the diodes that take them in the top, and iref_cp into a copy of the pump's reference diode.

The bench loads vb2 and vb3 like the core: two 10 kohm rppd gate resistors each, into 0.3 pF gates that a 3 GHz, 0.5 V sine drives through 2.4 pF, plus 20 fF of wire. Both gates of an output are driven in phase, which is harder than the core's antiphase pair. The DC load test draws 20 uA from each output, then pushes 20 uA into it. Settling is counted from the run edge to the last time vb2 or vb3 is more than 1 mV (or 10 mV) from its final value, with the trim code at 31.

| Figure | tt | ss | ff |
|---|---|---|---|
| vb3, vb2 at code 0, run low (V) | 0.6496, 0.6064 | 0.7054, 0.6563 | 0.6101, 0.5693 |
| vb3, vb2 at code 16, run low (V) | 0.6496, 0.6496 | 0.7054, 0.7054 | 0.6101, 0.6101 |
| vb3, vb2 at code 31, run low (V) | 0.6496, 0.6901 | 0.7054, 0.7514 | 0.6101, 0.6483 |
| trim step, run low (mV) | 2.699 | 3.068 | 2.550 |
| vb2 - vb3 at code 16, run low (mV) | -0.0004 | 0.0151 | -0.0004 |
| follower offset at code 16, run low (mV) | 0.044 | 0.103 | 0.044 |
| vb3, vb2 at code 0, run high (V) | 0.4299, 0.3865 | 0.4542, 0.4041 | 0.4063, 0.3654 |
| vb3, vb2 at code 16, run high (V) | 0.4299, 0.4299 | 0.4542, 0.4542 | 0.4063, 0.4063 |
| vb3, vb2 at code 31, run high (V) | 0.4299, 0.4704 | 0.4542, 0.5010 | 0.4063, 0.4446 |
| trim step, run high (mV) | 2.707 | 3.127 | 2.555 |
| vb2 - vb3 at code 16, run high (mV) | -0.0000 | 0.0298 | 0.0001 |
| follower offset at code 16, run high (mV) | -0.185 | -0.265 | -0.125 |
| change of vb2, vb3 at 20 uA drawn, run low (mV) | -0.29, -0.29 | -0.42, -0.42 | -0.20, -0.20 |
| change of vb2, vb3 at 20 uA pushed in, run low (mV) | 0.24, 0.24 | 0.37, 0.37 | 0.17, 0.17 |
| change of vb2, vb3 at 20 uA drawn, run high (mV) | -0.35, -0.35 | -0.51, -0.51 | -0.25, -0.25 |
| change of vb2, vb3 at 20 uA pushed in, run high (mV) | 0.30, 0.30 | 0.44, 0.44 | 0.22, 0.22 |
| change of vb2, vb3 with the 3 GHz gate drive (mV) | 0.007, 0.001 | 0.009, 0.002 | 0.002, -0.003 |
| vb3 ripple with the 3 GHz drive in phase (mVpp) | 8.2 | 6.7 | 10.1 |
| settling to 1 mV after run rises, falls (ns) | 45, 58 | 60, 69 | 33, 50 |
| settling to 10 mV after run rises, falls (ns) | 17, 39 | 24, 46 | 12, 33 |
| supply current of one follower (uA) | 157.2 | 173.3 | 161.6 |
| shared source bias (uA) | 11.4 | 12.6 | 11.7 |
| supply power, tail code 2, pump code 6 (mW) | 1.436 | 1.337 | 1.650 |
| itail at code 2 (uA) | 99.9 | 105.9 | 102.1 |
| iqbuf; idiv and idum (uA) | 122.3; 132.2 | 105.1; 113.6 | 144.4; 156.2 |
| vmid, vlow, vhigh (V) | 0.600, 0.300, 0.900 | 0.570, 0.286, 0.854 | 0.631, 0.315, 0.947 |
| start-up, itail passes 90 uA (us, supply ramp ends at 1 us) | 0.91 | 0.91 | 0.88 |
| supply current with en low (nA) | 25 | 445 | 9 |

The trim step is (vb2 at code 31 - vb2 at code 0)/31. The offset is vb2 - vb3 at code 16, which the two matched followers hold within 0.04 mV at every corner, and the follower offset is the output less its string tap.

| Tail code | tt (uA, error %) | ss (uA, error %) | ff (uA, error %) |
|---|---|---|---|
| 0 | 79.9, -0.1 | 84.8, +6.0 | 81.7, +2.1 |
| 1 | 89.9, -0.1 | 95.4, +6.0 | 91.9, +2.1 |
| 2 | 99.9, -0.1 | 105.9, +5.9 | 102.1, +2.1 |
| 3 | 109.8, -0.1 | 116.4, +5.9 | 112.3, +2.1 |
| 4 | 119.8, -0.1 | 127.0, +5.8 | 122.5, +2.1 |
| 5 | 129.8, -0.2 | 137.4, +5.7 | 132.7, +2.1 |
| 6 | 139.8, -0.2 | 147.9, +5.6 | 142.9, +2.0 |
| 7 | 149.7, -0.2 | 158.3, +5.6 | 153.1, +2.0 |
| 8 | 159.7, -0.2 | 168.7, +5.4 | 163.3, +2.0 |
| 9 | 169.7, -0.2 | 179.0, +5.3 | 173.5, +2.0 |
| 10 | 179.7, -0.2 | 189.3, +5.2 | 183.7, +2.0 |
| 11 | 189.6, -0.2 | 199.5, +5.0 | 193.9, +2.0 |
| 12 | 199.6, -0.2 | 209.7, +4.8 | 204.0, +2.0 |
| 13 | 209.6, -0.2 | 219.8, +4.6 | 214.2, +2.0 |
| 14 | 219.5, -0.2 | 229.8, +4.4 | 224.4, +2.0 |
| 15 | 229.5, -0.2 | 239.7, +4.2 | 234.6, +2.0 |
| smallest step | 9.96 | 9.90 | 10.19 |

Mismatch was run at tt only, on the first followers (5 uA a side, before the present sizing), in ten samples of benches/bias_offset.sp (`python3 -m bqs.spice benches/bias_offset.sp --corner tt --seed N --dir build/bias/offset-tt-N`, N from 1 to 10). At code 16 vb2 - vb3 has a mean of -0.2 mV and a standard deviation of 3.3 mV, from -7.3 to +4.5 mV, the same for both run levels within 0.4 mV. This is the random offset of the two followers, about one trim step, and the quadrature trim absorbs it at the cost of a few codes of range. The first sizing of the input pair (w 10 um, l 0.5 um) gave 4.9 mV. It has not been run on the present followers.

Settling of vb2 and vb3 to 1 mV takes 33 to 69 ns over the corners, against 90 to 135 ns with the first followers, whose 4 um long output stage left some hundred ohms of output resistance at a few MHz. The core's gate networks (10 kohm into 10.5 pF, about 110 ns) still draw a few uA for a few hundred ns after run toggles, which through 27 ohm moves the outputs by about 0.1 mV.

### Pump reference

Schematic figures from the same runs. The pump code is 6 unless a row says otherwise.

| Figure | tt | ss | ff |
|---|---|---|---|
| iref_cp at code 0, 6, 15 (uA) | 30.16, 50.05, 79.89 | 26.69, 44.31, 70.73 | 34.12, 56.60, 90.33 |
| iref_cp against (9 + code) x 10/3 uA, code 0, 15 (%) | +0.5, -0.1 | -11.0, -11.6 | +13.7, +12.9 |
| iref_cp 3 us after the supply ramp (uA) | 50.05 | 44.31 | 56.60 |

iref_cp follows the rppd corner (286 and 234 ohm a square at wcs and bcs against 260), which R1 follows too. The product with R1 is in the pump note (Reference buffer, PFD, charge pump and loop filter, section Results). A scratch deck of the bias block alone, with iref_cp into the same diode, gave three times iref_cp at code 6 times a 4.7 kohm rppd of 0.700 to 0.712 V over -40, 25 and 125 C at each of tt, ss and ff, and 150.4, 150.2 and 150.0 uA at 1.14, 1.20 and 1.26 V at tt.

The trim string, the followers, the tail code and the window string did not change. `make bias CORNER=tt` on commit c066760 (before) and 40deef9 (after):

| Figure at tt | before | after |
|---|---|---|
| vb3, run low / run high (V) | 0.649617 / 0.429862 | 0.649618 / 0.429862 |
| vb2 at code 0, run low / run high (V) | 0.606428 / 0.386524 | 0.606429 / 0.386525 |
| vb2 at code 31, run low / run high (V) | 0.690103 / 0.470434 | 0.690105 / 0.470435 |
| itail at code 0, 2, 15 (uA) | 79.912, 99.868, 229.458 | 79.912, 99.868, 229.459 |
| vmid, vlow, vhigh (V) | 0.600, 0.300, 0.900 | 0.600, 0.300, 0.900 |
| settling to 1 mV after run rises, falls (ns) | 44.9, 58.3 | 44.9, 58.3 |
