# Multi-modulus divider

The divider is a chain of four 2/3 cells, so its modulus is 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31). The first cell is current-mode logic clocked from the I tank, a CML-to-CMOS stage follows it, and three TSPC cells complete the chain. Every cell runs the same logic on its own input clock:

- Q1 follows NOR(Q1, Q2) and Q2 follows Q1 AND modin AND p, both on the rising input clock edge, so Q1 is high for one input cycle in two (or three when Q2 was set).
- The next cell is clocked by the falling edge of Q1 (port fo, or the CML-to-CMOS output for the first cell).
- modout = Q1 AND modin goes to the previous cell, and the last cell has its modin tied to vdd.

With this arrangement every cell samples its swallow enable on the same event, the falling edge of Q1 that ripples up the chain at the end of each output cycle. The spread between the first and last cell is the ripple delay of about 0.7 ns instead of several input periods, so all four bits are read within a short interval that ends about 0.25 ns before the output edge. out is the buffered fo of the last cell, so its rising edge follows the last sampling moment.

## Cells

- div23_cml uses four tail-less CML latches with rppd loads. The clock transistors are the tails. Their gates are biased from the ibias diode through 42 kohm and the tank swing is AC-coupled on top, so the idle current mirrors ibias and the clock switches it. The two gates are made with parallel input transistors against a threshold vref, taken as the common mode of the Q1 outputs through two 42 kohm resistors. The swallow enable enters the second master latch as a CMOS level from a NAND of modin and p inside the cell.
- cml2cmos is an AC-coupled inverter biased at its own trip point by a 42 kohm feedback resistor, followed by an inverter that drives the TSPC clock. A copy of the input stage sits on the other CML output so both outputs see the same load.
- div23_tspc holds two nine-transistor TSPC flip-flops with the NOR and AND3 folded into their first stages, plus inverters for Q1 and fo and a NAND with inverter for modout.
- mmd adds a two-inverter output buffer sized for 10 fF of wire plus a standard-cell input.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| mmd | ckp, ckn | in | I tank nodes, AC-coupled inside |
| mmd | p0..p3 | in | modulus bits, CMOS |
| mmd | out | out | CMOS output, rising edge once per output cycle |
| mmd | ibias | in | 100 uA sourced in, into a diode-connected NMOS |
| mmd | vdd, vss | supply | |
| div23_cml | ckp, ckn | in | differential clock, AC-coupled inside |
| div23_cml | modin, p | in | swallow enable from the next cell and modulus bit, CMOS |
| div23_cml | op, on | out | Q1 as CML, about 0.6 V swing below vdd |
| div23_cml | ibias | in | 100 uA sourced in |
| div23_cml | vdd, vss | supply | |
| cml2cmos | inp, inn | in | CML input, out follows inp - inn |
| cml2cmos | out | out | CMOS |
| cml2cmos | vdd, vss | supply | |
| div23_tspc | ck | in | CMOS clock, rising edge active |
| div23_tspc | modin, p | in | swallow enable from the next cell and modulus bit |
| div23_tspc | fo | out | clock of the next cell, rises when Q1 falls |
| div23_tspc | modout | out | swallow enable to the previous cell |
| div23_tspc | vdd, vss | supply | |

Inside mmd the CML-to-CMOS stage takes inp from on and inn from op, so the second cell is clocked when Q1 of the first cell falls.

## Dummy load on the Q core

The Q core must see the same input as the I core. The top deck includes blocks/mmd.sp, which already defines div23_cml and cml2cmos, and adds:

```
xdivq qp qn vss vss dq dqb idivq vdd vss div23_cml
xdivqc dqb dq dqc vdd vss cml2cmos
cw_dqc dqc vss 3f ; est. 20 um
```

With modin and p tied low the dummy divides by two continuously. Its ibias port needs its own 100 uA. The bias block has no spare output, so a fifth 100 uA output is the right fix. Until then a resistor from vdd (rppd w=1u l=21u, about 5.5 kohm) into the dummy's ibias port gives about 104 uA at tt, from an operating point with the port at 0.62 V. That current moves with the resistor and threshold corners, which changes the dummy's input capacitance a little. The dummy cml2cmos output is left without a TSPC load, which changes nothing the tank sees because the AC coupling of cml2cmos isolates it.

## Modulus bit timing

All four cells sample their bits in the last nanosecond before the output edge, and a bit sampled there sets the length of the output cycle that starts at that edge. A bit registered on the rising edge of out therefore counts in the following output cycle, a fixed latency of one divider cycle that the loop model must carry.

Bench mmd_ptiming holds the modulus at 23 (or 24), moves all four bits to 24 (or 23) with 50 ps edges at a delay after the second rising edge of out, and counts the next two output cycles. The delay is stepped by 0.5 ns from -1.0 to 7.5 ns and by 0.1 ns between steps whose outcomes differ. Inside the window the counts are always the old modulus and then the new one. Outside it the cells read a mix of old and new bits (25, 27, 31 and 20 were counted).

| Change | Window start | Window end | First wrong delays |
|---|---|---|---|
| 23 to 24 | -0.2 ns | 6.6 ns | -0.3 ns and 6.7 ns |
| 24 to 23 | -0.4 ns | 7.0 ns | -0.5 ns and 7.1 ns |
| both | -0.2 ns | 6.6 ns | |

The delays are from the 50 % point of the rising edge of out to the start of the bit edges. The window closes about 1.0 ns before the next output edge, so for the shortest output cycle (modulus 20 at 3.28 GHz, 6.1 ns) it ends near 5 ns. The modulator's register and the standard-cell buffers after it must therefore deliver p between 0 and 5 ns after the rising edge of out, which a register and a few buffers meet with a wide margin. The window is where it should be, so no retiming inside the cells was needed.

## Results

All figures are schematic figures at tt (1.2 V, 25 C), from a 3.0 GHz differential sine of 0.5 V amplitude a side around vdd - 0.3 V through 190 ohm a side, ibias from an ideal 100 uA source, and out loaded by 10 fF and a standard-cell buffer.

| Figure | Value | Deck |
|---|---|---|
| output period, N = 16, 20, 24, 28, 31 | 5.3333, 6.6667, 8.0000, 9.3333, 10.3333 ns (every counted cycle exact) | mmd |
| supply current from vdd, N = 24 | 1.268 mA | mmd |
| power with ibias, N = 24 | 1.64 mW | mmd |
| clock input capacitance, ckp and ckn | 18.8 and 19.0 fF | mmd |
| clock input conductance, ckp and ckn | 17 and 14 uS | mmd |
| first TSPC cell, divide by 2 and by 3 | correct at 1.6, 2.0, 2.4, 2.8 and 3.2 GHz clock | mmd_tspc |
| bit change window after the out edge, modulus 23 and 24 | -0.2 to 6.6 ns, one cycle latency | mmd_ptiming |
| out rise and fall time, 20 to 80 %, N = 24 | 23.5 and 23.1 ps | mmd |
| out high time, N = 24 | 5.29 ns of 8 ns | mmd |
| CPU time of bench mmd, five runs of 110 ns | 477 s | mmd |
| CPU time of bench mmd_ptiming, 58 runs | 1403 s | mmd_ptiming |

The main bench runs five moduli of 110 ns each, so the divider costs about 0.9 s of CPU per ns of transient at a 6 ps time step.

## Not run

Only tt was run, with the tank at 0.5 V amplitude and 3.0 GHz inside the full chain. The CML cell was run alone at 3.28 and 4.2 GHz (divide by 2 and by 3 correct) in a scratch deck that is not kept. The toggle rate of the first TSPC cell at ss, the tank amplitude range from 0.4 to 0.6 V and the modulus bit window at other moduli are still to be shown.
