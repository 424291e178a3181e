# Reference buffer, PFD, charge pump and loop filter

These four blocks turn the reference and divider edges into the tuning voltage. All are hand-written transistor netlists on kit devices (83 MOS devices in total), sized for a first cut at tt.

## Design

**refbuf.** The input is AC-coupled through 1 pF into an inverter that is self-biased at its trip point by a 60 kohm rppd feedback resistor (2.7 MHz high-pass corner). A second inverter of the same P/N ratio and length squares the signal, so its trip point sits at the bias of the first, and a third inverter drives the PFD, 20 fF of wire and a cell buffer. The three inversions make out the complement of in, so the PFD acts on the falling edge of the reference source. There is no 50 ohm termination inside the block.

**pfd.** Each input has a TSPC flip-flop with a reset (precharge PMOS in series with the clock PMOS, reset NMOS on the first node, evaluate stack on the second node). The reset is nand(nand(up, dn), en) driven straight onto the four reset gates, so the reset path is the loop nand, nand, flip-flop first node, flip-flop second node, output inverter. Its devices were sized for a reset pulse of about 200 ps at tt, which leaves room for the slower corners inside 150 to 250 ps (ss and ff not run yet). en low forces the reset, so up and dn stay low. upb and dnb come from an inverter after the output stage, and up and dn pass through an always-on transmission gate of about the same delay, so the steering edges of each pair cross within about 20 ps.

**chargepump.** The 50 uA iref feeds a wide-swing cascoded NMOS mirror (L = 1 um units, cascodes of L = 0.3 um) with about 140 mV across the bottom devices. The down source is three units (150 uA), the sink is 0.3 of a unit (15 uA) and is always on at out, and the op-amp tails and the two cascode-gate diodes are further taps. The up source is a cascoded PMOS whose gate vbp is servoed by the replica loop. The replica is one third of the up and down stacks with always-on switches, and a small op-amp drives vbp until the replica midpoint equals out, so the up current equals the down current at the output voltage. Each source is steered between out and a dump node. A unity-gain buffer holds the dump node at out, with 2 pF on the dump node to absorb the 150 uA steps.

Both op-amps are the same rail-to-rail transconductor: an NMOS pair and a PMOS pair, each with its own mirror load, with the two outputs tied. The NMOS pair covers out above about 0.45 V and the PMOS pair below about 0.6 V. The replica op-amp runs at 5 uA a tail and is Miller-compensated with 2 pF and 1.8 kohm from vbp to the replica midpoint. The buffer runs at 40 uA a tail, because it has to supply the 15 uA mean dump current that the sink causes in lock. The cascode gates carry 0.5 pF each, because the switching kicks them otherwise and the kick reaches vbp.

**loopfilter.** C1 (130 pF, 20 cap_cmim of 6.5 pF) in series with R1 (6.8 kohm rppd) from in to vss, C2 (5.5 pF) from in to vss, then R3 (4.4 kohm) to vtune and C3 (3 pF) from vtune to vss. The R3 C3 pole is 12 MHz on C3 alone and 10 MHz with 0.6 pF of varactor added at vtune. The node between R1 and C1 is n1. The hold switch is a single NMOS (10 um, L = 0.13 um) from vtune to vmid with its gate on hold. A transmission gate is not possible at this port list, because the block has neither vdd nor the complement of hold. The NMOS passes vmid (0.6 V) with 0.6 V of gate drive, and when hold is low its gate is at least 0.3 V below both of its terminals.

## Ports

| block | port | direction | function |
|---|---|---|---|
| refbuf | in | in | reference from 50 ohm, square or sine of 0.3 Vpp or more |
| refbuf | out | out | CMOS reference, complement of in |
| pfd | ref, div | in | CMOS clocks, rising edges compared |
| pfd | en | in | low holds up and dn low |
| pfd | up, upb, dn, dnb | out | pump switch drives and their complements |
| chargepump | up, upb, dn, dnb | in | from pfd |
| chargepump | iref | in | 50 uA sourced in, diode NMOS inside |
| chargepump | out | out | pump output, loop filter in |
| loopfilter | in | in | pump output node, top of C2 |
| loopfilter | vtune | out | to the varactors, top of C3 |
| loopfilter | hold | in | high ties vtune to vmid |
| loopfilter | vmid | in | vdd/2 from bias |
| all | vdd, vss | supply | 1.2 V (loopfilter has vss only) |

## Results

All figures are schematic figures at tt (mos_tt, typical passives, 1.2 V, 25 C). Each bench runs through `make NAME` in mk/pump.mk, and bqs/pump.py reads the figures from the run's ngspice log.

The charge pump is driven by static levels in benches/chargepump_dc.sp, with iref from an ideal 50 uA source and out swept by a voltage source. Iup and Idn are the on-state out currents less the idle (sink) current. Mismatch is (Iup - Idn) over their mean.

| out (V) | Iup (uA) | Idn (uA) | Isink (uA) | mismatch (%) |
|---|---|---|---|---|
| 0.30 | 146.06 | 145.90 | 14.39 | 0.11 |
| 0.40 | 148.18 | 148.15 | 14.62 | 0.02 |
| 0.50 | 149.33 | 149.32 | 14.81 | 0.01 |
| 0.60 | 149.91 | 149.91 | 14.96 | 0.00 |
| 0.70 | 150.15 | 150.17 | 15.09 | -0.01 |
| 0.80 | 150.23 | 150.32 | 15.20 | -0.06 |
| 0.90 | 149.43 | 150.43 | 15.30 | -0.66 |

The whole table (10 mV steps) is doc/chargepump_dc_tt.csv, written by `make chargepump_dc`. Over 0.30 to 0.90 V the worst mismatch is -0.66 % (at 0.90 V) and Icp stays within 145.9 to 150.4 uA, at most 2.7 % from 150 uA. The targets are 3 % and 10 %. In the static up-only and down-only states the dump buffer cannot take the full 150 uA, so the dump node rails and the idle source is squeezed. This does not touch the on-state current at out, which is what the table gives.

| figure | value | bench |
|---|---|---|
| reset pulse, both outputs high, zero offset | 201.7 ps | benches/pfd.sp |
| up / dn pulse, zero offset | 207.5 / 209.5 ps | benches/pfd.sp |
| up / dn pulse, ref leading by 100 ps | 298.0 / 198.2 ps | benches/pfd.sp |
| up / dn pulse, ref lagging by 100 ps | 196.5 / 299.5 ps | benches/pfd.sp |
| upb after up, dnb after dn (falling vs rising) | 22.7 / 18.6 ps | benches/pfd.sp |
| highest up or dn with en low | 0.34 mV | benches/pfd.sp |
| locked lead, ref before div at the pfd pins | 0.748 ns | benches/pump_lead.sp |
| Icp from the slope of charge against lead | 148.1 uA | benches/pump_lead.sp |
| Isink (en low, out at 0.6 V) | 14.96 uA | benches/pump_lead.sp |
| PFD reset skew, dn minus up pulse at zero offset | 7.3 ps | benches/pump_lead.sp |
| Isink/Icp times 8 ns plus the skew | 0.815 ns | benches/pump_lead.sp |
| refbuf delay in cycle 6, coupling not yet settled | 313 ps | benches/pump_lead.sp |
| dump node in lock, out at 0.6 V | 0.519 to 0.587 V | benches/pump_lead.sp |
| refbuf duty, square / 0.3 Vpp sine | 49.8 / 49.1 % | benches/refbuf.sp |
| refbuf rise, square / sine | 42 / 67 ps | benches/refbuf.sp |
| refbuf fall, square / sine | 37 / 62 ps | benches/refbuf.sp |
| refbuf delay, source mid-crossing to out, square / sine | 248 / 690 ps | benches/refbuf.sp |
| total capacitance at in, from the impedance at 10 kHz | 138.4 pF | benches/loopfilter.sp |
| R3 C3 pole, filter alone | 12.1 MHz | benches/loopfilter.sp |
| hold switch leakage, hold low, vtune 0.30 or 0.90 V | 3.4 pA | benches/loopfilter.sp |
| hold switch on resistance at vmid | 953 ohm | benches/loopfilter.sp |

The pfd bench drives ref and div through 100 ohm with 80 ps edges and loads the outputs with the charge pump. The pump_lead bench drives the reference source (0 to vdd, 200 ps edges, 50 ohm) through refbuf and div through 200 ohm with 60 ps edges, holds out at 0.6 V with a voltage source, and integrates the out current over the sixth 8 ns cycle for leads of 0.5, 0.7, 0.9 and 1.1 ns. The locked lead is the zero of that charge by linear interpolation. It is 67 ps shorter than Isink/Icp times 8 ns plus the skew, because the switches do not steer ideally. At a 0.9 ns lead the up switch delivered about 3 fC more than Icp times its pulse width and the down switch about 5 fC less (separate runs with the switch currents split out), so the loop locks with a shorter up pulse. The loop bench should therefore start from the measured lead, not from the formula.

The refbuf bench drives a 0 to vdd square with 200 ps edges and a 0.3 Vpp sine, each from 50 ohm, into its own refbuf, each loaded by 20 fF, the input pair of a cell buffer and a pfd. Figures are taken over cycles 20 and 21. Edges are 20-80 %.

The loopfilter bench feeds 1 A AC into in, so v(in) is the impedance, and takes the R3 C3 pole from v(vtune)/v(in). The total capacitance is read from the impedance at 10 kHz. A second copy with vtune forced gives the hold switch leakage at 0.30 and 0.90 V with hold low, and its on resistance 10 mV above vmid with hold high.

## Not done yet

- Only tt was run. The reset pulse must be checked at ss and ff against 150 to 250 ps, and the DC sweep must be run at ss, ff and the crossings (design review finding 14).
- The replica loop was checked only by a 10 mV step on out outside the benches. It overshoots by about 30 % and settles in about 70 ns, so its phase margin is about 45 degrees.
- The refbuf noise floor was not simulated.
