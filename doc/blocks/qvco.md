# Quadrature oscillator (qvco, qvco_core, coil)

The oscillator is two NMOS class-C cores on 2 nH centre-tapped coils, coupled in phase by eight small source-follower transistors with their drains on vdd, after An In-Phase-Coupled Class-C Quadrature VCO with Tunable Phase Error (section II). Each core has a 160 um pair whose gates are driven from the opposite drain through 2.4 pF and biased from vb2 (I core) or vb3 (Q core) through 10 kohm. A 28:1 mirror from the 100 uA at itail sets 2.8 mA in each tail, and the tail node sits on a 3.75 pF capacitor. A shared 36 ohm rppd from vdd to the centre taps holds the tanks about 0.25 V below vdd, so the coupling transistors see a positive drain-source voltage.

We added one weak cross pair per core (0.8 mA, 8:1 from the same mirror), because the in-phase coupling alone did not hold quadrature in our first runs. The 2f current of both cores flows through the shared centre tap, and that impedance locked the cores in phase even with 55 pF on the tap. The cross pair gives the Q core +I and the I core -Q. A 1.6 kohm rppd in series with each of its gates adds the phase lag that makes the Q-leading mode unstable, so the oscillator always settles with I leading.

Tuning is by sg13_lv_nmos varactors (rfmode=1) with their source and drain on vtune. Each tank node has three groups, each AC-coupled through a MIM capacitor, with the gates biased at vdd, 0.96 V and 0.72 V. The three C-V steps are centred at different vtune, so the gain is roughly flat across the window. A rising vtune raises the frequency. The band bank is a binary set of differential MIM pairs with NMOS switches. band0 to band2 close the switches, so code 0 is the highest frequency and code 7 the lowest. The unit pair is 7.19 um square (about 79 fF), for band steps of 34 to 42 MHz at tt, 38 MHz near 3.0 GHz. The step is set by the fixed-band drift: a band chosen at -40 C must still reach half a step above its centre at 125 C (QVCO drift over temperature at a fixed band, section Conclusion). The 4x pair is 2 % smaller than four units, because the fixed parasitics on each switch node (wire estimate, bias resistors) weigh more on the small bits. The switch widths, 11.6, 23.2 and 46.4 um, scale with their capacitors, so the switch Q is unchanged. A 35.35 um square MIM on each tank node centres the span on 3.0 GHz. Inverters inside the block pull the open switch nodes to vdd through 39 kohm.

The coil is a pi model: 0.667 nH and 1.85 ohm per half with k = 0.5 between the halves, and 40 fF with 100 ohm to substrate at each end. It gives 2.03 nH and a Q of 9.9 at 3 GHz (ngspice AC, shunt branches included).

## Ports

| Port | Direction | Function |
|---|---|---|
| ip, in | out | I tank nodes, also the outputs |
| qp, qn | out | Q tank nodes, also the outputs |
| lip, lin, lqp, lqn | inout | coil ends (qvco_core only), strapped to the tank nodes |
| ctap | inout | coil centre taps (qvco_core only) |
| vtune | in | tuning voltage, 0.30 to 0.90 V window, no DC load |
| band0, band1, band2 | in | band code, CMOS levels, code 0 is the highest frequency |
| vb2, vb3 | in | class-C gate bias of the I and Q core, 0.65 V nominal |
| itail | in | 100 uA sourced in, into a diode-connected NMOS |
| vdd, vss | supply | 1.2 V |

## Results

Schematic figures at tt (25 C, 1.2 V), from `make qvco CORNER=tt BAND=5` (deck benches/qvco.sp, run folder build/bank/step2/bench-tt), `make tuning` (build/bank/step2/tuning-tt) and `make qvco_trim BAND=4` (build/qvco/trim-tt). The qvco_trim figures are from the first band bank (unit pair 8.45 um) and were not rerun. Each tank node is loaded in the testbench by 60 fF. This is our estimate of the quadbuf input (25 fF), the CML divider input or its dummy (15 fF), the quaddet input (5 fF) and 15 fF of wire. The figures will move when the real loads are in.

| Figure | Value | Source |
|---|---|---|
| Lowest frequency, band 7 at 0.30 V | 2.8205 GHz (needed 2.827 GHz or lower) | tuning |
| Highest frequency, band 0 at 0.90 V | 3.1754 GHz (needed 3.168 GHz or higher) | tuning |
| Band width over the window | 80.8 (band 7) to 100.3 MHz (band 0), 89.1 MHz in band 4 | tuning |
| Band spacing at 0.60 V | 34.0 (bands 6 and 7) to 42.1 MHz (bands 1 and 2), 38.0 MHz (bands 3 and 4) | tuning |
| Smallest overlap of adjacent bands | 57.6 % (bands 1 and 2) | tuning |
| Mean Kvco, bands 1, 2 and 3 (those that cover 3.046 GHz) | 162.5, 157.7, 153.0 MHz/V | tuning |
| Kvco, band 5, 0.30 to 0.60 V and 0.60 to 0.90 V | 141, 146 MHz/V | qvco bench |
| Kvco in 0.1 V steps, band 4 | 113 (0.8 to 0.9 V) to 172 MHz/V (0.6 to 0.7 V) | tuning |
| Band 5 at 0.30, 0.60, 0.90 V | 2.8882, 2.9306, 2.9745 GHz | qvco bench |
| Phase of Q relative to I | -90.00 deg (I leads), every band and vtune point | tuning, qvco bench |
| Start from the Q-leading sequence, band 5 | settles at -89.95 deg, within 1 deg from 46 ns | qvco bench |
| Start-up from rest to 90 % of the final amplitude, band 5 | 7.8 ns | qvco bench |
| Differential amplitude, band 5 at 0.60 V | 0.535 V peak | qvco bench |
| Supply current, both cores, with the 100 uA reference | 6.29 mA (7.5 mW) | qvco bench |
| Quadrature error against vb2 - vb3, band 4 | 0.055 deg/mV | qvco_trim |
| Frequency against vb2 - vb3 | 0.1 kHz/mV | qvco_trim |
| Frequency against vb2 and vb3 together | -60 kHz/mV | qvco_trim |
| CPU time of one band's bench (four transients) | 77 s | qvco bench |

Notes on these figures:

- The phase is the mean delay from each rising zero crossing of v(ip) - v(in) to the next one of v(qp) - v(qn), so -90 deg means that I leads Q by a quarter cycle. The schematic is symmetric, so the quadrature error is zero here. Mismatch runs were not made.
- In the start-up run, a 2 fC kick on the I tank is the only excitation, and Q starts through the cross pair. The Q-leading start drives both tanks for 2 ns with 1 mA in the wrong sequence and then releases them.
- The gain falls with frequency as f cubed, so the two lowest bands are 81 and 84 MHz wide and the bands that cover 2.925 to 3.075 GHz (1 to 5) run at 144 to 163 MHz/V rather than 140. The band spacing falls the same way, from 42 MHz at the top to 34 MHz at the bottom. Within a band the gain sags at both ends of the window, and the 8 % target holds only for the two 0.3 V halves, not for 0.1 V steps.
- The tt span leaves 6.5 MHz below 2.827 GHz and 7.4 MHz above 3.168 GHz, the limits that still cover 2.925 to 3.075 GHz at ss (125 C, about 93 MHz lower) and ff (-40 C, about 98 MHz higher). The wider 2.79 to 3.21 GHz we first aimed for does not fit with steps this small.
- The quadrature error moves by only 0.055 deg/mV because the cross pair holds quadrature hard. The 0.52 deg trim step therefore needs about 9.5 mV of vb2 - vb3, and plus or minus 8 deg needs plus or minus 145 mV.
- vb2 and vb3 are nominally 0.65 V, not 0.5 V. With 0.5 V the tail mirror sits in triode at rest and neither core starts.

All runs use trap integration with a 5 ps maximum step (more than 60 points per cycle at 3.18 GHz), and every run length is a count of nominal 333 ps cycles.
