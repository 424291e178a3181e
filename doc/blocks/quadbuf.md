# Quadrature buffer and transmitter wire

The quadrature buffer turns the four tank voltages of the QVCO into CMOS clocks and drives them over 500 um of Metal4 to the transmitter. It has four identical channels. Each channel takes both nodes of one tank, and the complementary channel takes the same pair swapped (oip sees ip and in, oin sees in and ip), so every tank node carries one diode-side and one output-side input device and all four nodes see the same load.

Each channel works as follows:

- Both tank nodes are AC-coupled through 24 fF cap_cmim capacitors, so the tank DC level (the centre tap, 0.3 V below vdd) does not matter. The gates are biased from the ibias diode through 42 kohm rppd resistors, which puts the high-pass corner near 130 MHz.
- A pseudo-differential NMOS pair with grounded sources drives a PMOS mirror load. The idle current of each input device is a 1:2 mirror of ibias (60 uA at tt). With about 0.28 V peak at the gates the stage runs class AB, and its output swings nearly rail to rail with matched edges, because the NMOS pulls down and the mirror pulls up from the same differential current.
- Three inverters, tapered by about 3.5, drive the wire. The PMOS to NMOS ratios of the first two were set in simulation for 50 % duty cycle at the far end of the wire, and the last one (12 um NMOS, 24 um PMOS) is sized for clean edges at 3.3 GHz.

A 150 fF cap_cmim holds the ibias node against the gate ripple coupled back through the bias resistors. All devices use L = 0.13 um.

The transmitter wire (txwire) is an estimate of the routed line, so it is built of plain R and C elements: five sections of 63 ohm and 17 fF (500 um of Metal4 at 0.63 ohm/um and 0.17 fF/um), ending on 20 fF for the transmitter input at b.

## Ports

| block | port | direction | function |
|---|---|---|---|
| quadbuf | ip, in, qp, qn | in | tank nodes of the I and Q cores |
| quadbuf | oip, oin, oqp, oqn | out | CMOS clocks, each driving one txwire |
| quadbuf | ibias | in | 120 uA at tt sourced in (the bias block's iqbuf), diode NMOS inside |
| quadbuf | vdd, vss | supply | 1.2 V |
| txwire | a | in | driver end |
| txwire | b | out | transmitter end, 20 fF load |
| txwire | vss | supply | return of the wire capacitance |

## Results

These are schematic figures at tt (1.2 V, 25 C) from benches/quadbuf.sp, run by `make quadbuf` (tools/quadbuf.py) on commit 1cd8448. The testbench drives the four tank nodes with ideal quadrature sines through 50 ohm, feeds ibias from an ideal 120 uA source (the bias block's iqbuf at tt) and loads every output with a txwire. The figures are taken over the last 20 of 42 cycles. Duty cycle and edge times are measured at the wire end (b), with 10-90 % edges between 0 and vdd. Skew is the difference between the Q and I delays from the differential input zero crossing to the wire-end crossing of vdd/2, on rising and falling edges. Input capacitance and resistance per tank node come from the fundamental of the current into the node.

| figure | 3 GHz, 0.4 V peak | 3.3 GHz, 0.4 V peak | 3 GHz, 0.6 V peak | 3.3 GHz, 0.3 V peak |
|---|---|---|---|---|
| supply current (mA) | 3.87 | 4.15 | 4.04 | 4.05 |
| supply power (mW) | 4.65 | 4.98 | 4.85 | 4.86 |
| duty cycle, worst of four (%) | 49.22 | 49.16 | 49.44 | 48.97 |
| rise time at wire end (ps) | 76.3 | 76.5 | 76.3 | 76.6 |
| fall time at wire end (ps) | 70.6 | 70.8 | 70.5 | 71.0 |
| wire end low / high (V) | -0.009 / 1.215 | -0.002 / 1.205 | -0.009 / 1.215 | -0.001 / 1.204 |
| delay, tank to wire end, oip rising (ps) | 209 | 205 | 197 | 215 |
| I-to-Q skew, worst (ps) | 0.19 | 0.36 | 0.14 | 0.60 |
| input capacitance per tank node (fF) | 14.8 | 14.7 | 14.6 | 14.7 |
| input parallel resistance per tank node (kohm) | 19.2 | 17.9 | 23.2 | 15.7 |

The run folders are build/buffers/quadbuf-tt (the `make quadbuf` case), quadbuf-tt-3g3, quadbuf-tt-amp06 and quadbuf-tt-amp03, the last three made with the `--freq` and `--amp` options of tools/quadbuf.py. The supply figures exclude the 0.14 mW of the 120 uA ibias. The 4.65 mW at 3 GHz includes the four wires and leaves about half of the 9 mW budget unused. The main case takes about 30 s of CPU time.

The delay falls by about 65 ps per volt of tank amplitude, so unequal I and Q amplitudes turn into I-to-Q skew. With the Q amplitude 5 % low (0.38 V against 0.40 V, run folder quadbuf-tt-ampq, option `--amp-q`, with the earlier 100 uA source and not run again) the skew was 1.6 to 2.1 ps, about 2 degrees at 3 GHz. The quadrature detector sits on the tank nodes, so it does not see this error. Scaled down, 1 % amplitude mismatch gives about 0.4 ps, so the I and Q amplitudes must be matched to about that level, or the skew must be budgeted in the quadrature error.

The skew with equal amplitudes is below 1 ps and changes sign between rising and falling edges. Its cause was not isolated. Ripple at twice the clock frequency on the shared ibias node is one candidate.

## Notes

- The tank load per node is 14.8 fF in parallel with about 19 kohm at 3 GHz. The QVCO testbench currently assumes 25 fF for this load. The resistive part was not broken down further.
- The rppd models print a vmax warning during the initial operating point of the testbench. It does not recur in the transient.
- Only the tt corner was run, without mismatch, supply noise or extracted parasitics beyond the estimated wire loads.
