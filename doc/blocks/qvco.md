# Quadrature oscillator (qvco, qvco_core, coil)

The oscillator is two NMOS class-C cores on 2 nH centre-tapped coils, coupled in phase by eight source followers with their drains on vdd, after An In-Phase-Coupled Class-C Quadrature VCO with Tunable Phase Error (section II). Each core has a 640 um pair whose gates are driven from the opposite drain through 9.6 pF and biased from vb2 (I core) or vb3 (Q core) through 10 kohm. The gate sees about 0.9 of the tank swing. A 40:1 mirror from itail sets each tail, and the tail node sits on 9.6 pF, so it holds through the conduction pulse. Each core has its own 26 ohm rppd (R2) from vdd to its coil centre tap, with 27 pF of MOS decoupling, so the tank DC sits 0.09 to 0.18 V below vdd. Separate taps matter because a shared tap carries the 2f current of both cores and pulls them in phase.

The eight 16/0.13 um coupling devices carry the running coupling. Their gate-source peak is 1.41 times the single-ended amplitude, so they conduct only while the amplitude is near 0.5 V. They hold quadrature in either sequence.

## Start-up and sequence

A weak cross pair per core (16 um, tail 8:1 from the same mirror) sets the I-leading sequence while seq is high. A 4 kohm rppd ahead of each of its AC-coupled gates adds the lag that makes the Q-leading mode decay. With seq low the pair's tail switch opens and its sources float, so it carries no current. Its gates stay at the tail diode's level through 20 kohm, because held at vss they put 1.5 to 1.8 V from drain to gate.

The sequencer drives the block as follows:

1. seq high, code 0, vb2 and vb3 at the start-up level (0.65 V at tt). The cores start from rest in about 3 ns.
2. vb2 and vb3 move to the running level (0.43 V at tt), and the code counts up from 0, one step every 8 ns, until amphi rises.
3. seq falls once the count has ended and the gates have mostly settled (150 ns after reset in the qvco bench). The coupling devices alone then hold quadrature.
4. byp falls when the band search ends, and the tail filter then holds the settled mirror gate. Opening the bypass with seq, as the cross pairs' tails turned off, pulled the mirror gate by about 5 mV (about 6 % of the tail current) for microseconds.

The gates settle to the running level through 10 kohm into about 10.5 pF, a time constant near 110 ns, so the sequencer gives the running bias state about 150 ns.

A start from rest comes up I leading at every corner. A start in the Q-leading sequence through the same steps flips to I leading while seq is high at every corner, because at the start-up level and low codes the amplitude is small and the coupling devices barely conduct, so the cross pair sets the sequence. At ff, where the start-up amplitude is highest, it flips only late in the count, and on the earlier taps it did not flip. Once the amplitude is regulated, the coupling devices hold either sequence: the cores started Q leading at the final code and the running bias stay Q leading at tt and ff with seq high. A stronger or longer-lagged cross pair did not flip that case at ff (see Design failures, section Oscillator), so the sequencer is to restart from reset, with the cores stopped, whenever seqok reads low. A start from rest has come up I leading at every corner, but the sequencer logic and its restart are not built yet.

At ss, in the whole transistor deck, quadrature does not hold with seq low. Three scratch check runs at ss (band 1, code 12, 0.5021 V, the working tree of commit c661400) started the cores I leading at -79.8 deg from the loop bench's held start, and the phase then ran to -61.8, -21.9, -0.1 and +2.1 deg in each 20 ns, its distance from quadrature growing about 1.65 times in each 10 ns, until the cores were in phase. The coupling path is not isolated; vtune, which both cores share, is the likely one (the note Closed loop on transistors, section The held start at ss leaves quadrature). The qvco bench reads its phase 50 ns after seq falls, too soon to show a drift that starts a few degrees off quadrature, and tt and ff were not run this way.

## Tail current and amplitude

itail is sourced in by the bias block, (8 + code) x 10 uA for code 0 to 15, into a diode-connected 16/0.5 um NMOS. The tail devices mirror it 40 times, 3.2 to 9.2 mA a core, which leaves ss a few codes of headroom (at 34 times it needed code 15 of 15). The diode gate reaches the tails through 300 kohm rppd and about 8 pF of MOS capacitance plus the tail gates, a corner of 41 kHz at tt (38 kHz at ss, 43 kHz at ff, ngspice AC), so reference noise does not reach the tails. A 16 um switch closed by byp bypasses the resistor while the code is counted and the band searched, so the tails follow each step with a time constant of about 7 ns.

A peak detector on the I tank compares the tank swing with a reference follower. The detector followers are AC-coupled through 100 fF and biased from a tap of a resistor string, and the reference follower sits on a higher tap of the same string, so vdd and Vgs cancel to first order. A five-transistor comparator and an inverter drive amphi high when the single-ended amplitude is above about 0.5 V. The Q tank carries an identical dummy detector, because the detector load on I alone left the quadrature 10 degrees off.

## Voltage window

The tank DC is the centre tap, vdd less the core current through R2, so it sits 0.95 V at ss, 1.05 V at tt and 1.14 V at ff, while vb2 follows the devices' threshold (0.45, 0.43 and 0.41 V). With the gate driven by a fraction k of the opposite swing A, a core device sees its drain at tap + A when its gate is at vb2 - kA, and it stays out of triode at the swing's peak only while the tap less A stays above the gate's top less a threshold. Both ends are set by the tap less vb2, and its present spread (0.49 V at ss to 0.74 V at ff in the scratch runs below) is wider than the window between them. The tank at ff also reaches 1.66 V to bulk, so the tap itself must come down there.

Scratch runs on copies of the core (band 4 mid-window, fixed codes 8, 12 and 6, 200 ns from the running bias, bias block in place; see Design failures, section Oscillator) give the window's ends. With 4 pF gate capacitors, the top varactor group on the tank DC and an ideal 1.0 V tap, the drain-gate peak is 1.53 to 1.56 V and the tank at most 1.50 V to bulk, but ss reaches triode by 0.03 V. Read at each corner, a tap near 1.03 V (0.58 to 0.62 V above vb2) with a trip fixed near 0.53 V leaves about 0.04 V on both sides everywhere.

A series regulator for that tap is bound by noise and by the code count. A PMOS pass device in saturation feeds the tap as a current source, so its own channel noise sees the tap's 27 pF (about 6 kohm at 1 MHz) and only a fast loop holds the tap near the 10 nV/sqrt(Hz) that its budget allows at 1 MHz, while a fast loop passes its error amplifier's noise. A loop slow enough to filter that leaves each 0.4 mA code step to the pass device's output resistance, tens of mV a step. A resistive path keeps both small: R2 gives about 0.7 nV/sqrt(Hz). The repair we are building is therefore a fixed rppd from vdd (about 46 ohm, which puts the ff tap near 1.0 V on its own) with a PMOS in parallel that works only in triode, its gate held by a slow error amplifier against a bandgap-derived reference from the bias block, so the tap's impedance stays resistive (11 to 46 ohm) at every frequency and the amplifier's noise is filtered at the gate. The detector's trip is to come from the same reference. It is not built, and the window stays listed as qvco-overstress.

## Tuning

Tuning is by sg13_lv_nmos varactors (rfmode=1) with their source and drain on vtune. Each tank node has three groups (92, 48 and 44 um at 0.3 um length), each AC-coupled through a MIM capacitor about five times the varactor. The top group's gates are biased at vdd. The other two sit on taps vo2 and vo3, which are fixed multiples (4.09 and 3.16) of the gate-source drop of one 640/1 um NMOS in weak inversion, held by a divider of 4.6, 10.8 and 5 kohm from its gate. That drop falls about 0.52 mV/K, so the taps fall 1.6 to 2.1 mV/K and the two tap groups lose capacitance as the die warms, which offsets most of the core's own fall in frequency at a held amplitude (see the note QVCO drift over temperature). At 25 C the taps sit at 0.83 and 0.64 V at tt, within 2 mV of the diode stack they replaced. Across the process corners they move about four times the varactors' threshold shift. The network carries 85 to 200 uA from -40 to 125 C and each tap has 2.4 pF, so the varactor gates' start-up charge does not pull the taps down. The three C-V steps sit near vtune 0.8, 0.43 and 0.24 V, and the widest group is the top one, because in the oscillator the effective C-V step sits 50 to 80 mV higher in Vgs than a driven varactor shows and the f-cubed law tilts every band by about 9 %. A rising vtune raises the frequency. Kvco is about 230 MHz/V at 3.0 GHz at tt, sized by the band and drift rule: every band that serves 2.925 to 3.075 GHz must reach half a band spacing plus 32 MHz (26 MHz of drift and 6 MHz of count error) beyond its centre on both sides, within the corner's own window.

The gate bias resistors are 20 kohm. Through its coupling capacitor each one sits across the tank, so the three on a node load it by 6.7 kohm (under 3 % of the tank loss) and add little noise current, while their noise voltage on the gates is about -123 dBc/Hz at 1 MHz by hand. A gate resettles in 20 to 50 ns after a vtune step. A lower value loads the tank and a higher one adds noise voltage.

The band bank is a binary set of differential MIM pairs (7.19, 10.17 and 14.23 um square) with NMOS switches of 11.6, 23.2 and 46.4 um, for steps near 40 MHz. band0 to band2 close the switches, so code 0 is the highest frequency and code 7 the lowest. The band inverters hold an open switch's nodes at half the supply (vsw, a 51 kohm divider), so with the swing on them they stay about 1.1 V from the grounded gate and the bulk. A closed switch's nodes fall from half the supply through 39 kohm, so a band change that closes a switch settles over 4 to 13 ns. A 17.1 um square MIM on each tank node centres the bands, most of the earlier fixed MIM having gone to the larger core devices, the detectors and the varactors.

The coil is a pi model: 0.667 nH and 1.85 ohm per half with k = 0.5 between the halves, and 40 fF with 100 ohm to substrate at each end. It gives 2.03 nH and a Q of 9.9 at 3 GHz.

## Ports

| Port | Direction | Function |
|---|---|---|
| ip, in | out | I tank nodes, also the outputs |
| qp, qn | out | Q tank nodes, also the outputs |
| lip, lin, lqp, lqn | inout | coil ends (qvco_core only), strapped to the tank nodes |
| ctapi, ctapq | inout | I and Q coil centre taps (qvco_core only) |
| vtune | in | tuning voltage, 0.30 to 0.90 V window, no DC load |
| band0, band1, band2 | in | band code, CMOS levels, code 0 is the highest frequency |
| vb2, vb3 | in | class-C gate bias of the I and Q core, 0.65 V at start-up, 0.43 V running at tt |
| seq | in | CMOS, high enables the sequence pairs |
| byp | in | CMOS, high bypasses the tail filter (held high until the band search ends) |
| itail | in | (8 + code) x 10 uA sourced in |
| amphi | out | CMOS, high when the I amplitude is above the target |
| vdd, vss | supply | 1.2 V |

## Results

### qvco bench

Schematic figures from the qvco bench inside `signoff run` in the clean-clone CI run on commit e483ab3, at tt, ss and ff side by side with the loop bench, with the bias block, quadbuf with its four wires, the divider's CML input cell with its level converter and its dummy, and the detector on the tanks. Band 4 at mid-window for the start runs.

| Figure (bench name) | tt | ss | ff |
|---|---|---|---|
| Amplitude code kept (amp_code), and when amphi rose after the running bias (amp_code_ns) | 8, 70 ns | 12, 99 ns | 6, 52 ns |
| Single-ended amplitude, seq low (amplitude_se_v) | 0.528 V | 0.528 V | 0.542 V |
| Conduction angle, channel current above 1 % of its peak (conduction_deg) | 154.3 deg | 174.0 deg | 142.1 deg |
| Mean current of one coupling device (coupling_mean_ua) | 139 uA | 132 uA | 187 uA |
| Coupling factor, fundamental on ip of the coupling devices over the core device (coupling_factor) | 0.097 | 0.073 | 0.142 |
| Phase of Q relative to I, seq low, start from rest (phase_rest_deg) | -89.58 deg | -87.71 deg | -89.83 deg |
| Start forced Q leading at the start-up level, through the start sequence: phase at the end of the start-up level, before seq falls, and 50 ns after (phase_wrong_start_startup_deg, phase_wrong_start_seq_high_deg, phase_wrong_start_deg) | +48.4, -89.94, -89.84 deg | +45.5, -89.96, -89.88 deg | +80.6, -90.04, -90.02 deg |
| Code kept after that start (amp_code_wrong_start) | 8 | 12 | 7 |
| Start forced Q leading at the final code and the running bias, 60 ns with seq high (phase_wrong_seq_high_deg) | +88.24 deg | -90.99 deg | +89.89 deg |
| Same, 50 ns after seq falls (phase_wrong_deg) | +89.57 deg, not flipped | -92.47 deg | +90.04 deg, not flipped |
| seqok after the start from rest, the start through the sequence and the forced start (seqok_rest, seqok_wrong_start, seqok_wrong) | 1, 1, 0 | 1, 1, 1 | 1, 1, 0 |
| Start-up from rest to 90 % of the start-up amplitude (startup_ns) | 2.65 ns | 3.02 ns | 2.62 ns |
| vb2 at rest, start-up and running level (vb2_startup_v, vb2_running_v) | 0.649, 0.430 V | 0.704, 0.454 V | 0.610, 0.406 V |
| vb2, vb3 oscillating less at rest, start-up level (vb2_startup_shift_mv, vb3_startup_shift_mv) | -0.09, -0.08 mV | -0.03, -0.09 mV | -0.15, -0.16 mV |
| vb2, vb3 oscillating less at rest, running level, 50 ns after seq falls (vb2_running_shift_mv, vb3_running_shift_mv) | -0.32, -0.32 mV | -0.64, -0.63 mV | -0.26, -0.26 mV |
| Frequency and phase within 1 MHz and 1 deg after seq falls (freq_settle_ns, phase_settle_ns) | 17.6, 0.003 ns | 1.3, 3.4 ns | 24.1, 0.04 ns |
| Supply current, bias, oscillator and tank loads (supply_ma) | 19.2 mA | 21.1 mA | 19.2 mA |
| Core device, largest drain-gate, drain-source and gate-source voltage (core_vdg_max_v, core_vds_max_v, core_vgs_max_v) | 1.589, 1.288, 0.654 V | 1.442, 1.179, 0.698 V | 1.735, 1.383, 0.619 V |
| Tank, largest voltage to bulk (tank_vbulk_max_v) | 1.539 V | 1.408 V | 1.649 V |
| Lowest and highest frequency over the window (f_low_ghz, f_high_ghz) | 2.8089, 3.1954 GHz | 2.7814, 3.1610 GHz | 2.8408, 3.2203 GHz |
| Smallest overlap of adjacent bands (overlap_pct) | 70.4 % | 56.1 % | 76.9 % |
| Largest difference of lower-half and upper-half Kvco in a band (kvco_spread_pct) | 11.2 % | 18.6 % | 10.9 % |
| Worst margin of the band and drift rule, 26 MHz of drift (rule_margin_mhz) | +10.1 MHz, band 5 | -7.6 MHz, band 2 | +20.5 MHz, band 4 |
| CPU of the bench, three benches side by side with the loop bench (cpu_minutes) | 86.7 min | 60.8 min | 96.8 min |

Kvco at 3.0 GHz is about 229 MHz/V at tt (bands 1 to 3, 220 to 239 MHz/V over the two window halves). The committed band tables and doc/plots/tuning.png come from `make tuning-bands` (below), whose bands agree with these within 1 MHz.

Notes on these figures:

- The phase is the mean delay from each rising zero crossing of v(ip) - v(in) to the next one of v(qp) - v(qn), so -90 deg means that I leads Q by a quarter cycle.
- The conduction angle is read on the channel current (the OSDI operating-point variable ids of the PSP instance), not on the drain terminal, which also carries junction charging. At a 6 ps step the reading can be wide by up to about 5 degrees.
- A start from rest comes up I leading at every corner, and so does a start forced Q leading through the start sequence. At ff that start flips only since the taps follow temperature (on the diode-stack taps of commit a73507e it stayed at +89.9 deg), and it is still at +80.6 deg at the end of the start-up level, so its margin is small. A start forced Q leading at the final code and the running bias stays Q leading at tt and ff. seqok reads every Q-leading end as 0.
- The running gate level is read 50 ns after seq falls. The gates still settle through 10 kohm into 10.5 pF then, and the followers absorb their few uA with under 0.7 mV.
- Trap integration at a 6 ps step reads an LC oscillator up to about 0.1 % slow, so the band edges are about 3 MHz low.
- The start run holds the bias block and the sequencer stand-in, which counts the amplitude code every 8 ns from the running bias until amphi is high. The wrong-sequence and band runs have sources at the bias outputs that the start run measured in place of the bias block. The start through the sequence steps vb2 and vb3 from the start run's start-up levels to its running levels at 20 ns and drives itail from the counted code with the unit the start run measured. The forced start and the band runs start at the running bias from the operating point, and the band runs step the band code with vtune held, so the varactor gates never resettle.

### Bands on the present taps

The varactor taps changed after the run above (commit 8186d63), so the band tables were made again by `make tuning-bands CODES="tt=8 ss=12 ff=6"` on commit d575af4: the band runs alone at the codes the qvco bench kept, with the bias block itself in place of the start run's measured outputs (schematic, ngspice CPU 46, 34 and 52 minutes at tt, ss and ff, three runs a corner side by side). The tt run was started again after the first one stopped on a half-written cell netlist (see Design failures, section Loop and model).

| Figure (bench name) | tt | ss | ff |
|---|---|---|---|
| Lowest and highest frequency over the window (f_low_ghz, f_high_ghz) | 2.8086, 3.1948 GHz | 2.7810, 3.1602 GHz | 2.8405, 3.2200 GHz |
| Smallest overlap of adjacent bands (overlap_pct) | 70.3 % | 56.0 % | 76.9 % |
| Largest difference of lower-half and upper-half Kvco in a band (kvco_spread_pct) | 10.8 % | 18.7 % | 11.0 % |
| Worst margin of the band and drift rule, 26 MHz of drift (rule_margin_mhz) | +10.0 MHz, band 5 | -7.5 MHz, band 2 | +20.5 MHz, band 4 |

Kvco at 3.0 GHz is about 229 MHz/V at tt (bands 1 to 3, 220 to 239 MHz/V over the two window halves). The taps sit lower at 125 C, so each ss band starts about 12 MHz higher at the window's bottom, which narrows it and raises its Kvco spread. The committed band tables and doc/plots/tuning.png come from these runs.

### Terminal voltages and settling

The qvco bench reads every MOS device of qvco_core from the netlist that the deck includes, follows each terminal up to the deck's node, and prints the largest of its six terminal pairs (drain-gate, drain-source, gate-source and each terminal to bulk) over the last 20 cycles with seq low, naming the device and the pair. It also prints the core devices' smallest Vds less Vdsat while each conducts (the PSP model's vds and vdss, above 1 % of the cycle's peak current), and each gate node's settling time constant, fitted as one exponential to the node's cycle means from five cycles after the count ends to the release of seq. The kit's lv MOS models set 1.6 V as the limit of every terminal pair.

Schematic figures from the start run alone at tt (band 4, mid-window), on commit 5cba91a, run by a driver that called the bench's start run (13.0 CPU-minutes):

| Figure (bench name) | tt |
|---|---|
| Worst terminal pair over every device (worst_terminal_v) | 1.622 V, xmv1_in gate to bulk |
| Core device, drain to gate (core_vdg_max_v) | 1.603 V, xmn_ip |
| Core device, drain to source and gate to source (core_vds_max_v, core_vgs_max_v) | 1.291, 0.657 V |
| Core device drain to bulk (tank_vbulk_max_v) | 1.543 V |
| Core device, smallest Vds less Vdsat while conducting (core_vds_margin_min_v) | 0.032 V, xmn_ip |
| Core gates' settling time constant (tau_gip_ns to tau_gqn_ns) | 45.6 to 47.2 ns |
| Middle and bottom varactor groups' gates (tau_v2ip_ns, tau_v3ip_ns and the other nodes') | 37.8 to 38.4, 87.5 to 91.4 ns |
| Tail mirror gate, bypass closed (tau_mt_ns) | 11.6 ns |

The four top varactor gates are the worst devices (1.621 to 1.622 V), because their gates sit at vdd with the swing on them; their settling is not read, as it is slower than twice the record. The off bank switches and the released sequence pairs are no longer among the worst five. The core gates settle with about 47 ns in oscillation, shorter than the 99 ns of their 10.3 kohm and 9.6 pF alone. The cause has not been isolated.

### Core alone, before the final bands

Schematic figures of the core with the first-cut varactors, a 34:1 mirror and a 20.6 um fixed MIM, band 4 at vtune 0.60 V, from one-off sequence decks (start from rest with seq high, start-up level until 40 ns, then the running level, a count from code 0 every 8 ns until amphi rises, and seq low from 180 ns). Each tank node carries 60 fF, the gate bias comes through 1.5 kohm with 5 pF from an ideal source, and itail comes from an ideal current source. The decks were design scratch and are not kept. The terminal voltages, the 5 % reading of conduction and the trim sensitivity come only from these runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code where amphi rose (8 ns a step) | 8 | 14 | 5 |
| Tail current a core | 4.84 mA | 6.04 mA | 4.02 mA |
| Single-ended amplitude, seq low | 0.534 V | 0.513 V | 0.537 V |
| Conduction angle, channel current above 1 % / 5 % of its peak | 147 to 150 / 127 to 129 deg | 166 to 173 / 145 to 151 deg | 134 to 136 / 115 to 118 deg |
| Mean current of one coupling device | 70 uA | 64 uA | 77 uA |
| Phase of Q relative to I, seq low, start from rest | -90.17 deg | -90.00 deg | -90.06 deg |
| Phase, seq low, start forced Q leading | -90.19 deg | -90.02 deg | +90.01 deg (not flipped) |
| Start-up from rest to 90 % of the code-0 amplitude | 3.0 ns | 3.7 ns | 2.6 ns |
| Gate bias pin, start-up and running (0.65 and 0.42 V through 1.5 kohm) | 0.649, 0.430 V | 0.649, 0.426 V | 0.649, 0.431 V |
| Supply current of the block, seq low | 9.87 mA | 12.37 mA | 8.23 mA |
| Frequency, seq low | 2.985 GHz | 2.934 GHz | 3.029 GHz |
| vdd less the centre tap | 0.123 V | 0.178 V | 0.088 V |
| Worst drain-gate voltage of a core device | 1.62 V | 1.48 V | 1.74 V |
| Highest tank voltage (drain-bulk of the core, source-bulk of the coupling devices) | 1.58 V | 1.43 V | 1.69 V |

The quadrature error moves by 0.195 deg per mV of vb2 - vb3 at tt with seq low (plus and minus 10 mV, -88.05 and -91.95 deg). The oscillator phase itself settles within 10 ns, but a trim step settles with the 10 kohm gate resistors and 9.6 pF gate capacitors, a time constant of about 110 ns.

Notes on these figures:

- The phase is the mean delay from each rising zero crossing of v(ip) - v(in) to the next one of v(qp) - v(qn), so -90 deg means that I leads Q by a quarter cycle.
- The conduction angle is read on the channel current (the OSDI operating-point variable ids of the PSP instance), not on the drain terminal, which also carries junction charging. The mean of ids over the pair equals the tail current within 0.2 %.
- The coupling devices' mean current is well above their displacement current, which averages to zero over a cycle.
- The kit's SOA limit for sg13_lv devices is 1.6 V on every terminal pair. The core devices exceed it from drain to gate at tt and ff, with the drain at its peak and the gate at its minimum, and the tank peak exceeds it to bulk at ff.
- The count steps every 8 ns, faster than the detector settles, so the code found may be one above the code a slower count would keep.
- The supply current includes itail.

All runs use trap integration with a 5 ps maximum step, and every run length is a count of nominal 333 ps cycles.
