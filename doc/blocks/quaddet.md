# quaddet

The quadrature detector compares the phase from I to Q with the phase from Qb to I and tells the trim logic which is larger. Each tank node drives a 3 fF MIM capacitor into a self-biased inverter (NMOS 0.6 um, PMOS 1.2 um, a long-channel transmission gate as the feedback resistor), followed by an inv_1 and an inv_2 from the standard cells, which give full-swing square waves at 3 GHz. Two pass-gate XORs follow. Cell a gives XOR(I,Q) with I and Ib as data and Q and Qb as select, cell b gives XOR(Qb,I) with Q and Qb as data and I and Ib as select. The data/select asymmetry of the cells therefore cancels in the difference, and every buffer carries one data load and two gate loads. Each cell output is filtered by two RC sections (10 kohm with 0.5 pF, then 20 kohm with 0.25 pF, both rppd and cap_cmim), which leave less than 0.1 mV of 6 GHz ripple on fa and fb.

We replaced the standard XOR cell with pass gates because the xor2_1 output does not swing fully at 6 GHz, and its mean then moved at 5 times the ideal slope with a large offset. The ideal difference fa - fb is 2 vdd/180 per degree, 13.3 mV per degree at 1.2 V. The pass-gate detector gives about twice that at tt (table below), with the offset near zero. The extra gain has not been explained yet. A likely cause is that each buffer's load changes with the other cell's select state, which makes the buffer delay depend on the phase. The trim only uses the sign, so the gain matters for noise and not for the result.

A StrongARM latch (NMOS input pair, w 4 um, l 0.26 um) clocked by clk, followed by a NAND SR latch, makes the decision. It evaluates while clk is high, so out is valid a few hundred picoseconds after each rising edge of clk and holds until the next one. out is the latched decision XOR chop, so the chopper swaps both the inputs and the output sense. The logic should discard the first decision after sel or chop changes.

| sel | chop | comparator plus, minus | out high means |
|---|---|---|---|
| 0 | 0 | fa, fb | Q lags I by more than 90 degrees |
| 0 | 1 | fb, fa | Q lags I by more than 90 degrees |
| 1 | 0 | vtune, vlow through pmos followers | vtune above vlow |
| 1 | 1 | vhigh, vtune through nmos followers | vtune above vhigh |

In sel mode vtune and its reference only see follower gates. PMOS source followers (own well, 40 kohm loads) lift the vlow check to about 0.85 V and NMOS followers drop the vhigh check to about 0.45 V, both inside the input range of the NMOS latch. Only the followers in use draw current (about 20 uA for the pair).

With en low the clock is gated off, the latch stays in reset, the followers are switched off, and the input buffers' feedback opens while their gates are clamped to vss. The block then draws no static current, and each tank node sees 3 fF into a grounded node.

## Ports

| Port | Direction | Function |
|---|---|---|
| i, ib, q, qb | in | tank nodes, AC-coupled, about 0.8 to 1.2 V peak to peak per side |
| vtune | in | tuning voltage, gates only |
| vlow, vhigh | in | window ends from bias, gates only |
| clk | in | 125 MHz CMOS clock, decision on the rising edge |
| chop | in | CMOS, swaps the comparator inputs and the output sense |
| sel | in | CMOS, high selects the window check |
| en | in | CMOS, low turns the detector off |
| out | out | CMOS decision, see the table above |
| vdd, vss | supply | 1.2 V |

## Results

Schematic figures at tt (1.2 V, 25 C) from the testbench benches/quaddet.sp (`make quaddet`, run folder build/biasdet/quaddet-tt). The tank nodes are driven by 3 GHz sines of 0.5 V amplitude around vdd through 50 ohm, with Q lagging I by 90 degrees plus the forced error. The filter nodes start from .ic near their settled difference, and the run is 80 ns per error with chop high from 52 ns.

| Figure | Value |
|---|---|
| input capacitance per node at 3 GHz, en high | 1.8 fF |
| input capacitance per node at 3 GHz, en low | 3.0 fF |
| fa - fb at 0 degrees, 60 to 80 ns | 0.06 mV |
| fa - fb at +4 and -4 degrees, 60 to 80 ns | +107.2 and -107.0 mV |
| fa - fb at +4 and -4 degrees, 36 to 52 ns | +91.9 and -91.2 mV |
| gain, 60 to 80 ns window | 26.8 mV per degree |
| out at +4 degrees, chop low and high | high, high |
| out at -4 degrees, chop low and high | low, low |
| out at 0 degrees, chop low and high | high, low |
| window check, vtune 0.25 and 0.35 V against vlow | low, high |
| window check, vtune 0.85 and 0.95 V against vhigh | low, high |
| vtune disturbance during the vlow check (1.4 pF on vtune) | +0.8 and -0.6 mV peak |
| supply power, detector running at 3 GHz | 0.41 mW |
| supply current in the window check, tank sources stopped | 132 uA |
| supply current with en low | 2 nA |

The difference still moves by about 15 mV between the two windows, partly from settling and partly because the comparator's kickback onto the filters changes with chop, so the gain is known to about 15 %. The 0-degree decisions follow the chop state, so at tt the comparator and its kickback favour the plus input by more than the 0.06 to 0.3 mV of input. The two chopped trim searches are meant to remove it. The window-check supply current includes the input buffers, which idle at their self-bias point when the tank sources are stopped. Corners, mismatch and the comparator offset were not run.
