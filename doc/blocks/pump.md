# Reference buffer, PFD, charge pump and loop filter

These four blocks turn the reference and divider edges into the tuning voltage. All are hand-written transistor netlists on kit devices.

## Design

**refbuf.** The input is AC-coupled through 1 pF into an inverter that is self-biased at its trip point by a 60 kohm rppd feedback resistor (2.7 MHz high-pass corner). A second inverter of the same P/N ratio and length squares the signal, so its trip point sits at the bias of the first, and a third inverter drives the PFD, 20 fF of wire and a cell buffer. The three inversions make out the complement of in, so the PFD acts on the falling edge of the reference source. There is no 50 ohm termination inside the block. With the source resting at mid supply, out rests between the rails (0.67 V at ss, 0.95 V at tt), so the PFD must stay in reset until the reference runs (the note PFD, loop filter, hold switch and loop budget, section Release of the PFD).

**pfd.** Each input has a TSPC flip-flop with a reset (precharge PMOS in series with the clock PMOS, reset NMOS on the first node, evaluate stack on the second node). The reset is nand(nand(up, dn), en) driven straight onto the four reset gates, so the reset path is the loop nand, nand, flip-flop first node, flip-flop second node, output inverter. Its devices were sized for a reset pulse of about 200 ps at tt, and the pulse stays inside the plan's 140 to 300 ps at ss and ff (note PFD, loop filter, hold switch and loop budget, section Results). en low forces the reset, so up and dn stay low. upb and dnb come from an inverter after the output stage, and up and dn pass through an always-on transmission gate of about the same delay, so the steering edges of each pair cross within about 20 ps.

**chargepump.** iref comes from the bias block's pump code, 30 to 80 uA (a third of Icp), and feeds a wide-swing cascoded NMOS mirror (L = 1 um units, cascodes of L = 0.3 um) with about 140 mV across the bottom devices. The down source is three units (Icp = 90 to 240 uA), the sink is 0.3 of a unit (Icp/10) and is always on at out, and the op-amp tails and the two cascode-gate diodes are further taps, so every bias in the pump scales with the code. The up source is a cascoded PMOS whose gate vbp is servoed by the replica loop. The replica is one third of the up and down stacks with always-on switches, and a small op-amp drives vbp until the replica midpoint equals out, so the up current equals the down current at the output voltage. Each source is steered between out and a dump node. The steering switches are 14.4 um (PMOS) and 10.8 um (NMOS), because the first 3.6 um NMOS switch dropped 0.28 V at 240 uA and ss, and the down source then fell 4 % short of its mirror ratio. A unity-gain buffer holds the dump node at out, with 2 pF on the dump node to absorb the current steps.

The replica op-amp has an NMOS pair and a PMOS pair (5 uA tails) for inputs anywhere in the window. Each pair's drain currents are folded through diode-connected mirrors and summed, so that one PMOS and one NMOS device drive vbp (a complementary symmetrical transconductor). vbp then swings to within about 40 mV of either rail, where the first cut, with each pair on its own mirror load and the two outputs tied, could not pull vbp below the NMOS pair's tail node. It is Miller-compensated with 2 pF and 1.8 kohm from vbp to the replica midpoint. The dump buffer keeps the first cut's tied-output transconductor at 40 uA a tail, because its output follows its input and never needs the wide swing. The cascode gates carry 0.5 pF each, because the switching kicks them otherwise and the kick reaches vbp.

**loopfilter.** The filter on the plan's values and its hold switch are described in the note PFD, loop filter, hold switch and loop budget.

## Ports

| block | port | direction | function |
|---|---|---|---|
| refbuf | in | in | reference from 50 ohm, square or sine of 0.3 Vpp or more |
| refbuf | out | out | CMOS reference, complement of in |
| pfd | ref, div | in | CMOS clocks, rising edges compared |
| pfd | en | in | low holds up and dn low |
| pfd | up, upb, dn, dnb | out | pump switch drives and their complements |
| chargepump | up, upb, dn, dnb | in | from pfd |
| chargepump | iref | in | Icp/3 (30 to 80 uA) from the bias block, sourced in, diode NMOS inside |
| chargepump | out | out | pump output, loop filter in |
| loopfilter | in | in | pump output node, top of C2 |
| loopfilter | vtune | out | to the varactors, top of C3 |
| loopfilter | hold | in | high ties vtune to vmid |
| loopfilter | vmid | in | vdd/2 from bias |
| all | vdd, vss | supply | 1.2 V (loopfilter has vss only) |

## Results

Figures are schematic figures. Each bench runs through `make NAME` in mk/pump.mk, and bqs/pump.py reads the figures from the run's ngspice log or tables.

### Charge pump DC

benches/chargepump_dc.sp drives the pump with static levels, takes iref from the bias block at the pump code, and sweeps out over the window (0.30 V to vdd - 0.30 V) with a voltage source. Iup and Idn are the on-state out currents less the idle (sink) current, and mismatch is (Iup - Idn) over their mean. The figures below come from `make chargepump_dc CORNER=tt` (then ss, ff) on commit 40deef9, each about 1.5 CPU-minutes.

| figure | tt | ss | ff |
|---|---|---|---|
| worst mismatch over the window, codes 0, 6, 15 (%) | 0.21 | 0.20 | 0.29 |
| Icp over the window, code 0 (uA) | 89.0 to 93.0 | 78.7 to 81.9 | 101.0 to 106.1 |
| Icp over the window, code 6 (uA) | 147.2 to 152.4 | 129.2 to 134.1 | 167.1 to 173.6 |
| Icp over the window, code 15 (uA) | 233.3 to 241.0 | 200.3 to 211.8 | 265.8 to 274.6 |
| Icp at mid-window, code 0 / 15 (uA) | 92.4 / 239.9 | 81.3 / 211.1 | 105.2 / 272.9 |
| code step at mid-window (uA) | 9.80 to 9.88 | 8.59 to 8.70 | 11.14 to 11.25 |
| Isink / Icp at mid-window | 0.098 to 0.099 | 0.099 | 0.098 to 0.099 |
| R1 (rppd w 2 um, l 36.1 um, 4.7 kohm at typical) (ohm) | 4698 | 5268 | 4195 |
| Icp R1, code 6, mid-window (V) | 0.712 | 0.703 | 0.724 |
| Icp R1 change for 1 % of supply, over 0.95 to 1.05 vdd (%) | 0.054 | 0.083 | 0.008 |
| vbp with the replica node forced 0.1 V above / below out (V) | 1.174 / 0.017 | 1.098 / 0.031 | 1.241 / 0.011 |

Icp follows the rppd sheet resistance by design, so Icp times the corner's own R1 is the figure that holds (0.703 to 0.724 V at code 6, against 0.705 V for 150 uA and 4.7 kohm). The supply check at tt gives Icp at code 6 of 151.1, 151.5 and 151.9 uA at 1.14, 1.20 and 1.26 V (Icp R1 0.710, 0.712, 0.714 V). The first reference, vdd/4 over an rppd, gave 1 % for 1 %. The code law holds within +2.6 % at tt (code 0 is 92.4 uA for 90), and the steps compress by about 1 % from code 0 to 15, because the pump mirror's ratio falls from 3.07 at 30 uA to 3.00 at 80 uA.

The worst mismatch sits at the top of the window, where the up cascode runs short of headroom first and the replica follows it. At ss and code 15 Icp falls 5 % from mid-window to 0.30 V, where the down stack's cascode and switch share 0.30 V at 200 uA. vbp reaches 0.31 V at ss, code 15 and 0.84 V, so the amplifier's range now has room beyond the gate level that the up source needs. The tables are doc/chargepump_dc_CORNER.csv (codes 0, 6 and 15, 10 mV steps) and doc/icp_code_CORNER.csv (every code at mid-window), written by the same target. In the static up-only and down-only states the dump buffer cannot take the whole current, so the dump node rails and the idle source is squeezed. This does not touch the on-state current at out, which is what the tables give.

The crossings were run once with the same deck outside make (ss at -40 C, and ff at 125 C with vdd 1.14 V, on commit 40deef9). The worst mismatch is 0.08 % and 0.31 %, Icp R1 at code 6 is 0.697 and 0.721 V, and vbp reaches 0.007 and 0.037 V.

The replica loop was checked by a 10 mV step on out in a scratch deck (iref from an ideal source at 26 to 90 uA, out at 0.30 V and the window top, every corner). At 50 uA and tt it overshoots by about 30 % and settles to 1 % of the step in about 100 ns. At the top of the window it barely overshoots. This is not a committed bench.

### Other figures

The pump_lead rows come from `make pump_lead CORNER=tt` on commit 40deef9, with iref from an ideal 50 uA source (about 2 CPU-minutes). The ss and ff locked-lead rows come from `signoff sim signoff/bitquadsynth.toml loop --corner ss` (and ff) on the netlists of commit 40deef9, where the loop bench runs only its locked-lead deck (about 2.5 CPU-minutes each). The rest are from the first netlists at tt.

| figure | value | bench |
|---|---|---|
| reset pulse, both outputs high, zero offset | 201.7 ps | benches/pfd.sp |
| up / dn pulse, zero offset | 207.5 / 209.5 ps | benches/pfd.sp |
| up / dn pulse, ref leading by 100 ps | 298.0 / 198.2 ps | benches/pfd.sp |
| up / dn pulse, ref lagging by 100 ps | 196.5 / 299.5 ps | benches/pfd.sp |
| upb after up, dnb after dn (falling vs rising) | 22.7 / 18.6 ps | benches/pfd.sp |
| highest up or dn with en low | 0.34 mV | benches/pfd.sp |
| locked lead, ref before div at the pfd pins | 0.748 ns | benches/pump_lead.sp |
| Icp from the slope of charge against lead | 148.8 uA | benches/pump_lead.sp |
| locked lead / Icp at ss, iref from the bias block at code 6 | 0.724 ns / 129.7 uA | loop bench, locked lead |
| locked lead / Icp at ff, iref from the bias block at code 6 | 0.760 ns / 170.9 uA | loop bench, locked lead |
| Isink (en low, out at 0.6 V) | 14.96 uA | benches/pump_lead.sp |
| PFD reset skew, dn minus up pulse at zero offset | 6.6 ps | benches/pump_lead.sp |
| Isink/Icp times 8 ns plus the skew | 0.811 ns | benches/pump_lead.sp |
| refbuf delay in cycle 6, coupling not yet settled | 313 ps | benches/pump_lead.sp |
| dump node in lock, out at 0.6 V, first pump netlist | 0.519 to 0.587 V | benches/pump_lead.sp |
| refbuf duty, square / 0.3 Vpp sine | 49.8 / 49.1 % | benches/refbuf.sp |
| refbuf rise, square / sine | 42 / 67 ps | benches/refbuf.sp |
| refbuf fall, square / sine | 37 / 62 ps | benches/refbuf.sp |
| refbuf delay, source mid-crossing to out, square / sine | 248 / 690 ps | benches/refbuf.sp |

The pfd bench drives ref and div through 100 ohm with 80 ps edges and loads the outputs with the charge pump. The pump_lead bench drives the reference source (0 to vdd, 200 ps edges, 50 ohm) through refbuf and div through 200 ohm with 60 ps edges, holds out at 0.6 V with a voltage source, and integrates the out current over the sixth 8 ns cycle for leads of 0.5, 0.7, 0.9 and 1.1 ns. The locked lead is the zero of that charge by linear interpolation. It is 63 ps shorter than Isink/Icp times 8 ns plus the skew, because the switches do not steer ideally. At a 0.9 ns lead the up switch delivered about 3 fC more than Icp times its pulse width and the down switch about 5 fC less (separate runs on the first netlist with the switch currents split out), so the loop locks with a shorter up pulse. The loop bench should therefore start from the measured lead, not from the formula.

The refbuf bench drives a 0 to vdd square with 200 ps edges and a 0.3 Vpp sine, each from 50 ohm, into its own refbuf, each loaded by 20 fF, the input pair of a cell buffer and a pfd. Figures are taken over cycles 20 and 21. Edges are 20-80 %.


## Not done yet

- The replica loop's step response comes from a scratch deck, not from a committed bench.
- The PFD and refbuf figures above are from the first netlists and were not rerun with the new pump.
- The refbuf noise floor was not simulated.
