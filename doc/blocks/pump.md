# Reference buffer, PFD, charge pump and loop filter

These four blocks turn the reference and divider edges into the tuning voltage. All are hand-written transistor netlists on kit devices.

## Design

**refbuf.** The input is AC-coupled through 1 pF into an inverter that is self-biased at its trip point by a 60 kohm rppd feedback resistor (2.7 MHz high-pass corner). A second inverter squares the signal, and a third drives the PFD, 20 fF of wire and a cell buffer. The three inversions make out the complement of in, so the PFD acts on the falling edge of the reference source. There is no 50 ohm termination inside the block. The squaring inverter has three times the first inverter's P/N ratio (12 um over 0.8 um against 4 um over 1 um, both at L = 0.3 um), so it trips 40 mV (ss, -40 C) to 107 mV (ff, 125 C, 1.14 V) above the first inverter's bias. A stopped input leaves the first inverter at its bias, so out rests low instead of between the rails, where the first netlist left it (0.67 V at ss, 0.95 V at tt) and where the PFD's reference flip-flop sets itself (section Rest, release and a lost reference). With the input running, the first inverter swings its output close to the rails, so the offset only moves the buffer's delay.

**pfd.** Each input has a TSPC flip-flop with a reset (precharge PMOS in series with the clock PMOS, reset NMOS on the first node, evaluate stack on the second node). The reset is nand(nand(up, dn), ena) driven straight onto the four reset gates, so the reset path is the loop nand, nand, flip-flop first node, flip-flop second node, output inverter. Its devices were sized for a reset pulse of about 200 ps at tt, and the pulse stays inside the plan's 140 to 300 ps at ss and ff (note PFD, loop filter, hold switch and loop budget, section Results). ena low forces the reset, so up and dn stay low. upb and dnb come from an inverter after the output stage, and up and dn pass through an always-on transmission gate of about the same delay, so the steering edges of each pair cross within about 20 ps.

ena is en taken by a kit flip-flop on the falling edge of ref, and cleared at once when en falls. The sequencer raises en just after a rising reference edge, before that cycle's divider edge. Taken directly, en would release the PFD between the two edges, and the divider edge alone would hold dn high for most of a period. Taken on the falling edge, the release lands half a period before the next reference edge, and a reference that has stopped never releases the PFD.

A guard counts divider edges with two kit flip-flops (a saturating count of 0, 1, 2, 3). Each rising reference edge clears the count with a pulse of 0.5 ns (ff) to 1 ns (ss) from two delay cells, longer than the flip-flops' reset to output, so an edge inside the pulse is not counted and one at its end counts once at most. At a count of 3 (lost) ena falls and both outputs go low, and refloss, a latch of two NOR gates, is set while en is high and cleared while en is low. In lock at most two divider edges fall between a clear and the next reference edge (periods of 6.5 to 9.6 ns against 8 ns), so the guard acts at the third divider edge without a reference edge, within three divider periods of a lost reference edge, and never in lock. The count is also held clear while en is low, so every flip-flop of the block starts from a defined state.

**chargepump.** iref comes from the bias block's pump code, 30 to 80 uA (a third of Icp), and feeds a wide-swing cascoded NMOS mirror (L = 1 um units, cascodes of L = 0.3 um) with about 140 mV across the bottom devices. The down source is three units (Icp = 90 to 240 uA), the sink is 0.3 of a unit (Icp/10) and is always on at out, and the op-amp tails and the two cascode-gate diodes are further taps, so every bias in the pump scales with the code. The up source is a cascoded PMOS whose gate vbp is servoed by the replica loop. The replica is one third of the up and down stacks with always-on switches, and a small op-amp drives vbp until the replica midpoint equals out, so the up current equals the down current at the output voltage. Each source is steered between out and a dump node. The steering switches are 14.4 um (PMOS) and 10.8 um (NMOS), because the first 3.6 um NMOS switch dropped 0.28 V at 240 uA and ss, and the down source then fell 4 % short of its mirror ratio. A unity-gain buffer holds the dump node at out, with 2 pF on the dump node to absorb the current steps.

The replica op-amp has an NMOS pair and a PMOS pair (5 uA tails) for inputs anywhere in the window. Each pair's drain currents are folded through diode-connected mirrors and summed, so that one PMOS and one NMOS device drive vbp (a complementary symmetrical transconductor). vbp then swings to within about 40 mV of either rail, where the first cut, with each pair on its own mirror load and the two outputs tied, could not pull vbp below the NMOS pair's tail node. It is Miller-compensated with 2 pF and 1.8 kohm from vbp to the replica midpoint. The dump buffer keeps the first cut's tied-output transconductor at 40 uA a tail, because its output follows its input and never needs the wide swing. The cascode gates carry 0.5 pF each, because the switching kicks them otherwise and the kick reaches vbp.

**loopfilter.** The filter on the plan's values and its hold switch are described in the note PFD, loop filter, hold switch and loop budget.

## Ports

| block | port | direction | function |
|---|---|---|---|
| refbuf | in | in | reference from 50 ohm, square or sine of 0.3 Vpp or more |
| refbuf | out | out | CMOS reference, complement of in |
| pfd | ref, div | in | CMOS clocks, rising edges compared |
| pfd | en | in | low holds up and dn low and clears refloss; taken on the falling edge of ref when it rises |
| pfd | refloss | out | high once three divider edges came without a reference edge while en was high, until en falls |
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

The pump_lead rows come from `make pump_lead CORNER=tt` on commit 40deef9, with iref from an ideal 50 uA source (about 2 CPU-minutes). The ss and ff locked-lead rows come from `signoff sim signoff/bitquadsynth.toml loop --corner ss` (and ff) on the netlists of commit 40deef9, where the loop bench runs only its locked-lead deck (about 2.5 CPU-minutes each). The refbuf rows come from `make refbuf` at tt, ss and ff on the netlists of commit 75b6e6a, with the squaring inverter that rests low (on the first netlist at tt they read 49.8 / 49.1 % duty, 42 / 67 ps rise, 37 / 62 ps fall and 248 / 690 ps delay, and the offset trip point costs 131 ps of delay on the square and 464 ps on the sine there). The rest are from the first netlists at tt.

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
| refbuf duty, square / 0.3 Vpp sine, tt; ss; ff | 48.2 / 44.7; 47.4 / 43.5; 48.8 / 45.4 % | benches/refbuf.sp |
| refbuf rise, square / sine, tt; ss; ff | 57 / 78; 83 / 109; 40 / 60 ps | benches/refbuf.sp |
| refbuf fall, square / sine, tt; ss; ff | 36 / 68; 51 / 92; 28 / 55 ps | benches/refbuf.sp |
| refbuf delay, source mid-crossing to out, square / sine, tt; ss; ff | 379 / 1154; 534 / 1514; 282 / 853 ps | benches/refbuf.sp |

The pfd bench drives ref and div through 100 ohm with 80 ps edges and loads the outputs with the charge pump. The pump_lead bench drives the reference source (0 to vdd, 200 ps edges, 50 ohm) through refbuf and div through 200 ohm with 60 ps edges, holds out at 0.6 V with a voltage source, and integrates the out current over the sixth 8 ns cycle for leads of 0.5, 0.7, 0.9 and 1.1 ns. The locked lead is the zero of that charge by linear interpolation. It is 63 ps shorter than Isink/Icp times 8 ns plus the skew, because the switches do not steer ideally. At a 0.9 ns lead the up switch delivered about 3 fC more than Icp times its pulse width and the down switch about 5 fC less (separate runs on the first netlist with the switch currents split out), so the loop locks with a shorter up pulse. The loop bench should therefore start from the measured lead, not from the formula.

The refbuf bench drives a 0 to vdd square with 200 ps edges and a 0.3 Vpp sine, each from 50 ohm, into its own refbuf, each loaded by 20 fF, the input pair of a cell buffer and a pfd. Figures are taken over cycles 20 and 21. Edges are 20-80 %.


### Rest, release and a lost reference

benches/pfd_cases.sp gives each case its own refbuf, PFD, pump (iref 50 uA, Icp about 150 uA) and loop filter, with the filter's nodes starting at mid supply and the divider running at the locked lead (0.8 ns behind the reference at the pins) to the end of the 84 ns run. The sequencer's en rises 0.3 ns after the second rising reference edge, 0.5 ns before that cycle's divider edge.

- rest: the source at mid supply throughout, en high from 2 ns.
- release: the source at mid supply until 1.5 ns, then running, en from the sequencer.
- stopped: the same, with the source held high after 42 ns, low after 46 ns, or at mid supply after 42 ns.
- both stopped: the source held high and the divider held low after 42 ns.
- DN held: a pump and filter alone with DN held high from 10 ns, as a PFD with no guard leaves them once the reference stops.

bqs/pump.py prints UP and DN high time for every divider period of every case, and fails when UP or DN is high in the rest case, when the first period after the release holds either longer than twice the 0.8 ns locked lead or either rises before the first reference edge, when a stopped case keeps either high past 1 ns after the third divider edge without a reference edge (one more than half a period after the last) or leaves refloss low, and when the case with both stopped shows a pulse after its last pair. The figures below are schematic figures from `make pfd` at tt, ss and ff and `make pfd_crossings`, on the netlists of commit 75b6e6a (about 2 and 2.5 CPU-minutes for the two decks at each corner, 84 ns runs). The three stopped levels read the same within 0.1 ns and 1 mV, apart from the time out of the window, which is given as a range.

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.14 V |
|---|---|---|---|---|---|
| rest: ref, highest (mV) | 0.5 | 0.6 | 0.5 | 0.6 | 0.6 |
| rest: UP and DN high (ps) | 0 | 0 | 0 | 0 | 0 |
| rest: refloss set at divider edge after en | 3 | 3 | 3 | 3 | 3 |
| release: lead at the pins (ps) | 738 | 602 | 822 | 692 | 710 |
| release: first period UP / DN (ps) | 941.7 / 200.5 | 880.1 / 282.6 | 976.9 / 148.1 | 965.3 / 267.5 | 898.4 / 189.0 |
| stopped: outputs low from divider edge without a reference edge | 3 | 3 | 2 | 3 | 3 |
| stopped: from that edge to both outputs low (ps) | 541 | 741 | 390 | 731 | 480 |
| stopped: refloss set at divider edge | 3 | 3 | 2 | 3 | 3 |
| stopped: DN high after the last pair (ns) | 16.4 | 16.5 | 8.3 | 16.5 | 16.4 |
| stopped: vtune below the window for (ns) | 7.3 to 7.8 | 12.0 to 14.5 | 0 | 11.6 to 12.7 | 14.4 to 14.6 |
| stopped: filter's stored level moved (mV) | -13.7 to -14.3 | -12.4 to -12.9 | -8.9 to -9.6 | -12.3 to -12.8 | -15.0 to -15.7 |
| stopped: then drifting (mV/us) | -75 to -76 | -67 to -68 | -81 to -83 | -65 to -65 | -85 to -88 |
| stopped: stored level leaves the window after (us) | 3.8 | 3.8 | 3.9 to 4.0 | 4.0 | 2.9 to 3.0 |
| both stopped: UP and DN high after the last pair (ps) | 0 | 0 | 0 | 0 | 0 |
| DN held: vtune leaves the window after (ns) | 17.4 | 17.6 | 17.5 | 17.6 | 14.0 |

At ff the clear is 0.5 ns, shorter than the 0.82 ns lead, so the divider edge paired with the last reference edge is counted and the guard acts one edge earlier. Elsewhere the clear swallows that edge. Two periods of DN take the vtune node below the window (0.30 V) for up to 14.6 ns, because C2 takes the charge before R1 shares it with C1, but the filter's stored level (its charge over its capacitance) moves only 9 to 16 mV. After the guard only the pump's sink runs, at Icp/10, so the stored level leaves the window 2.9 to 4.0 us after the reference stops. The logic cannot act in that time, since it is clocked by the lost reference, so it reads refloss when the reference returns and reacquires from vmid in the same band. With both the reference and the divider stopped the guard has no clock, so refloss stays low. The oscillator and divider are then the fault, and the outputs stay low after the last pair. The stored level is read with C1, C2 and C3 weighted by the filter netlist's capacitor areas, and its drift over the run's last 10 ns.

The same deck on the PFD and refbuf of commit c78a6d3 (76 ns runs, rest read over 74 ns) shows each fault. Its refbuf rests between the rails, and its PFD takes en as it comes and has no guard.

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.14 V |
|---|---|---|---|---|---|
| rest: ref (V) | 0.95 | 0.69 | 1.07 | 0.77 | 0.84 |
| rest: UP / DN high (ns) | 0 / 69.2 | 43.4 / 2.6 | 0 / 69.2 | 0 / 69.1 | 49.4 / 1.7 |
| release: first period UP / DN (ps) | 194 / 10349 | 273 / 10550 | 143 / 10220 | 266 / 10430 | 178 / 10380 |
| stopped: DN high at the end of the run | yes | yes | yes | yes | yes |

## Not done yet

- The replica loop's step response comes from a scratch deck, not from a committed bench.
- The PFD and refbuf figures in the table of other figures are from the first netlists and were not rerun with the new pump, except the reset pulse, which the section Rest, release and a lost reference gives on the present netlists.
- The refbuf noise floor was not simulated.
