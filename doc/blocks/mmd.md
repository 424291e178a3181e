# Multi-modulus divider

The divider is a chain of four 2/3 cells, so its modulus is 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 31). The first cell is current-mode logic clocked from the I tank, a CML-to-CMOS stage follows it, and three TSPC cells complete the chain. Every cell runs the same logic on its own input clock:

- Q1 follows NOR(Q1, Q2) and Q2 follows Q1 AND modin AND p, both on the rising input clock edge, so Q1 is high for one input cycle in two (or three when Q2 was set).
- The next cell is clocked by the falling edge of Q1 (port fo, or the CML-to-CMOS output for the first cell).
- modout = Q1 AND modin goes to the previous cell, and the last cell has its modin tied to vdd.

With this arrangement every cell samples its swallow enable on the same event, the falling edge of Q1 that ripples up the chain at the end of each output cycle. The spread between the first and last cell is the ripple delay of about 0.7 ns instead of several input periods, so all four bits are read within a short interval that ends about 0.25 ns before the output edge. out is the buffered fo of the last cell, so its rising edge follows the last sampling moment.

## Cells

- div23_cml uses five tail-less CML latches with 2.9 kohm rppd loads. The clock transistors are the tails. Their gates are biased from the ibias diode, of which each tail is a copy, through 42 kohm and the tank swing is AC-coupled on top, so each tail idles at ibias and the clock switches it. The latch swing follows the clock's peak drive on the tails more than ibias, so the loads are sized for the swallow at ss, -40 C and bcs passives, where the passives are lowest against slow transistors. The two gates are made with parallel input transistors against a threshold vref, taken as the common mode of the Q1 outputs through two 42 kohm resistors. The swallow enable is a NAND of modin and p inside the cell. It passes the fifth latch, transparent while ckn is high, before it enters the second master latch, so it changes only while that master holds. Without it the enable's edge could land inside the master's transparent phase and leave a runt on Q1.
- cml2cmos is an AC-coupled inverter (2/4 um) followed by an inverter that drives the TSPC clock. Its input is biased from a replica inverter, a half-size copy of the gain stage with its input tied to its output, through 107 kohm and 37 fF of coupling. The replica sits at the gain stage's trip point over process, supply and temperature, and its level does not depend on the duty of the CML input. A copy of the input stage with the same bias sits on the other CML output so both outputs see the same load.
- div23_tspc holds two nine-transistor TSPC flip-flops with the NOR and AND3 folded into their first stages, plus inverters for Q1 and fo and a NAND with inverter for modout.
- mmd adds a two-inverter output buffer sized for 10 fF of wire plus a standard-cell input.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| mmd | ckp, ckn | in | I tank nodes, AC-coupled inside |
| mmd | p0..p3 | in | modulus bits, CMOS |
| mmd | out | out | CMOS output, rising edge once per output cycle |
| mmd | ibias | in | 130 uA at tt sourced in (the bias block's idiv), into a diode-connected NMOS |
| mmd | vdd, vss | supply | |
| div23_cml | ckp, ckn | in | differential clock, AC-coupled inside |
| div23_cml | modin, p | in | swallow enable from the next cell and modulus bit, CMOS |
| div23_cml | op, on | out | Q1 as CML, about 0.6 V swing below vdd |
| div23_cml | ibias | in | 130 uA at tt sourced in |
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

The Q core must see the same input as the I core. The top (synth_vco in blocks/top.sp) loads the Q tank with a copy of div23_cml and its cml2cmos:

```
xdummy qp qn vss vss dop don idum vdd vss div23_cml
xdummyc don dop dck vdd vss cml2cmos
```

With modin and p tied low the dummy divides by two continuously. Its ibias is the bias block's idum, a copy of idiv, so both cores see the same input capacitance at every corner. The dummy cml2cmos output is left without a TSPC load, which changes nothing the tank sees because the AC coupling of cml2cmos isolates it.

## Modulus bit timing

All four cells sample their bits in the last nanosecond before the output edge, and a bit sampled there sets the length of the output cycle that starts at that edge. A bit registered on the rising edge of out therefore counts in the following output cycle, a fixed latency of one divider cycle that the loop model must carry.

Bench mmd_ptiming holds the modulus at 23 (or 24), moves all four bits to 24 (or 23) with 50 ps edges at a delay after the second rising edge of out, and counts the next two output cycles. The delay is stepped by 0.5 ns from -1.0 to 7.5 ns and by 0.1 ns between steps whose outcomes differ. Inside the window the counts are always the old modulus and then the new one. Outside it the cells read a mix of old and new bits (25, 27, 31 and 20 were counted).

| Change | Window start | Window end | First wrong delays |
|---|---|---|---|
| 23 to 24 | -0.2 ns | 6.6 ns | -0.3 ns and 6.7 ns |
| 24 to 23 | -0.4 ns | 7.0 ns | -0.5 ns and 7.1 ns |
| both | -0.2 ns | 6.6 ns | |

The delays are from the 50 % point of the rising edge of out to the start of the bit edges. The window closes about 1.0 ns before the next output edge, so for the shortest output cycle (modulus 20 at 3.28 GHz, 6.1 ns) it ends near 5 ns. The modulator's register and the standard-cell buffers after it must therefore deliver p between 0 and 5 ns after the rising edge of out, which a register and a few buffers meet with a wide margin. The window is where it should be, so no retiming inside the cells was needed.

## Cycle counts

The count bench (`python3 -m bqs.mmd count`, bench mmd in the sign-off configuration) runs every loop modulus from 20 to 28 at 2.925 and 3.075 GHz, each at 0.47 and 0.60 V single-ended tank amplitude, which brackets the 0.528 to 0.542 V that the qvco bench reads. These are four runs at the corner's temperature, supply and passives, two side by side, at 50 time steps an oscillator cycle.

- Each tank node is a sine through 190 ohm (the tank's loss resistance) around the centre-tap level that the qvco bench reads at that corner (vdd less 0.123, 0.178 and 0.088 V at tt, ss and ff).
- out carries the loads of the top level: 10 fF of wire, the sg13g2_buf_2 that clocks the logic, and the two evaluate gates of the PFD's div flip-flop.
- The modulus bits come from a register clocked by that buffer's output, as the modulator's register is. An XSPICE d_state table stands in for the register (150 ps clock to output) and drives p0 to p3 through sg13g2_buf_1 cells. It holds 20 for three settling periods and then every modulus for two output periods, in rising order.
- ibias is the current that the bias block gives the divider at that corner, temperature and supply. An operating point of the bias block, with the codes the top runs at (trim 16, pump code 5, amplitude code 12) and each current output in a copy of the diode that takes it in the top, reads idiv, and the count runs feed that current (printed as idiv_ua).
- The supply, ibias and the tank level ramp from zero in 2 ns before the tank starts, because the operating point with the replica and every latch at its trip point does not converge at ss and -40 C.

A period runs between rising edges of out. Its count is the oscillator's phase advance between the two edges, interpolated between rising zero crossings of ckp - ckn, and its commanded modulus is read on p0 to p3 halfway through the period before it. A count further than 0.2 cycles from a whole number is kept as it is, so it counts as an error. count_errors is the number of periods whose count differs from the commanded modulus, plus each period that a modulus lacks of its two. A divider that stops adds all 18 periods of its run, and each failing case prints a note line. A missing or garbled waveform, a modulus bit between levels or a failed run stops the bench with an error.

Every run holds its last modulus to the end, so a run counts 18 periods or a few more. The table gives schematic figures.

| Corner | temperature, supply, passives | idiv (uA) | count_errors | periods counted | CPU minutes |
|---|---|---|---|---|---|
| tt | 25 C, 1.2 V, typ | 132.23 | 0 | 84 | 5.74 |
| ss | 125 C, 1.14 V, wcs | 113.57 | 0 | 82 | 5.30 |
| ff | -40 C, 1.26 V, bcs | 156.19 | 0 | 88 | 5.98 |
| ss crossing | -40 C, 1.14 V, wcs | 114.18 | 0 | 80 | 5.68 |
| ff crossing | 125 C, 1.14 V, bcs | 147.24 | 0 | 88 | 5.55 |
| ss, passives crossed | -40 C, 1.14 V, bcs | 137.67 | 0 | 80 | 5.54 |
| ff, passives crossed | 125 C, 1.14 V, wcs | 122.69 | 0 | 86 | 5.50 |

Each row is `make mmd_count` with the row's CORNER, TEMP, SUPPLY and PASSIVES on commit 1cd8448 (`make mmd_crossings` runs the last four), seven runs side by side on 8 cores. In sign-off, divider_count judges tt, ss and ff, divider_count_ss_cold the ss crossing and divider_count_ff_hot the ff crossing.

The hardest case is 3.075 GHz at 0.47 V with ss transistors, bcs passives and -40 C, where the first cell's latch swing is smallest. In scratch runs of that case alone (not kept) it counted right with ibias at 100 uA against the 137.67 uA it gets, and at 0.42 V of tank amplitude with 138 uA.

The bench took 5.3 to 6.0 CPU-minutes a corner in those runs, and 8 to 12 in earlier runs on a busier machine. About 90 % of it is the evaluation of the device models at 50 steps an oscillator cycle (about 3 Newton iterations a step), and the 72 counted periods of 20 to 28 cycles are the least that holds every modulus for two periods in all four cases. KLU did not shorten a 30 ns run.

Before the replica bias, the self-biased stage counted 23, 25, 27 and 29 for 21, 23, 25 and 27 at ss, 3.075 GHz and 0.47 V (8 errors in 19 periods) and was right at tt in the same case. These come from scratch runs of that one case on the divider of commit c066760, before the supply ramp was added to the bench. With the replica bias alone, before the swallow-enable latch, ss counted 27 for one 25 and 29 for one 27 at 3.075 GHz and 0.60 V (see Design failures, section Divider path and modulator).

## Results

The figures below were taken with the self-biased CML-to-CMOS stage, before the replica bias, the first cell's 2.9 kohm loads and its tails at ibias, and have not been run again. The decks now feed 130 uA, the bias block's idiv at tt. They are schematic figures at tt (1.2 V, 25 C), from a 3.0 GHz differential sine of 0.5 V amplitude a side around vdd - 0.3 V through 190 ohm a side, ibias from an ideal 100 uA source, and out loaded by 10 fF and a standard-cell buffer.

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

The main, toggle and bit-timing benches (make mmd, mmd_tspc, mmd_ptiming) were run at tt only, before the replica bias, the swallow-enable latch and the first cell's present loads and bias, and have not been run again. The supply current, the clock input capacitance that the tank sees (the latch adds two tails on the AC-coupled clock gates, and the tails now idle at ibias) and the bit window may have moved. The CML cell was run alone at 3.28 and 4.2 GHz (divide by 2 and by 3 correct) in a scratch deck that is not kept. The toggle rate of the first TSPC cell at ss and the modulus bit window at other moduli and corners are still to be shown.
