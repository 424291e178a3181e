# quaddet

The quadrature detector compares the phase from I to Q with the phase from Qb to I and tells the trim logic which is larger. A flip-flop ring beside it reports which core leads (seqok). Each tank node drives a 6 fF MIM capacitor into a self-biased inverter (NMOS 0.6 um, PMOS 0.9 um, a long-channel transmission gate as the feedback resistor), followed by two inv_1 and an inv_2 from the standard cells, which give full-swing square waves at 3 GHz. The self-biased inverter has the p/n ratio of inv_1 (1.5), so it holds the next stage at its threshold. Two pass-gate XORs follow. Cell a gives XOR(I,Q) with I and Ib as data and Q and Qb as select, cell b gives XOR(Qb,I) with Q and Qb as data and I and Ib as select. The data/select asymmetry of the cells therefore cancels in the difference, and every buffer carries one data load and two gate loads. Each cell output is filtered by two RC sections (10 kohm with 0.5 pF, then 20 kohm with 0.25 pF, both rppd and cap_cmim), which leave less than 0.1 mV of 6 GHz ripple on fa and fb.

We replaced the standard XOR cell with pass gates because the xor2_1 output does not swing fully at 6 GHz, and its mean then moved at 5 times the ideal slope with a large offset. The ideal difference fa - fb is 2 vdd/180 per degree, 13.3 mV per degree at 1.2 V. The pass-gate detector gives about 1.8 times that at tt (table below), with the offset near zero. The extra gain has not been explained yet. A likely cause is that each buffer's load changes with the other cell's select state, which makes the buffer delay depend on the phase. The trim only uses the sign, so the gain matters for noise and not for the result.

The input buffers were reworked for the sequence check. With 3 fF of coupling, a 1.2 um PMOS and a single inv_1, the buffer outputs at ss with 0.4 V of amplitude swung only between 1.03 and 1.16 V, because the self-bias sat above the threshold of inv_1 and the chain had too little gain at 3 GHz. The ratio change, the 6 fF capacitor and the second inv_1 each took part of the fix, and the outputs now swing from rail to rail at ss. This moved the detector gain from 26.8 to 23.7 mV per degree at tt.

A StrongARM latch (NMOS input pair, w 4 um, l 0.26 um) clocked by clk, followed by a NAND SR latch, makes the decision. It evaluates while clk is high, so out is valid a few hundred picoseconds after each rising edge of clk and holds until the next one. out is the latched decision XOR chop, so the chopper swaps both the inputs and the output sense. The logic should discard the first decision after sel or chop changes.

| sel | chop | comparator plus, minus | out high means |
|---|---|---|---|
| 0 | 0 | fa, fb | Q lags I by more than 90 degrees |
| 0 | 1 | fb, fa | Q lags I by more than 90 degrees |
| 1 | 0 | vtune, vlow through pmos followers | vtune above vlow |
| 1 | 1 | vhigh, vtune through nmos followers | vtune above vhigh |

In sel mode vtune and its reference only see follower gates. PMOS source followers (own well, 40 kohm loads) lift the vlow check to about 0.85 V and NMOS followers drop the vhigh check to about 0.45 V, both inside the input range of the NMOS latch. Only the followers in use draw current (about 20 uA for the pair).

## Sequence check

The coupling devices of the oscillator are symmetric under swapping I+ and I-, so I leading and Q leading are equally stable, and the XOR pair reads 90 degrees for both. seqok is high when I leads Q by about 90 degrees (I = sin wt, Q = sin(wt - 90 degrees)) and low when Q leads.

Four TSPC flip-flops of sg13_lv devices form a ring on the buffer outputs. Each buffered phase clocks one flop and is the data input of the next, so every buffer carries one clock load and one data load and the detector stays balanced. The buffers invert four times, so b_i is in phase with I.

| Flop | clock | data | data at the clock's rising edge, I leading |
|---|---|---|---|
| 1 | b_ib | b_q | high |
| 2 | b_qb | b_ib | high |
| 3 | b_i | b_qb | high |
| 4 | b_q | b_i | high |

A TSPC flop's output is the inverse of its sampled data. seqok is the NOR of the four outputs, ANDed with en by an and2_1. The ring is arranged so that with I leading every flop sits low. A TSPC output that should be high can dip briefly after each clock edge, while the precharged internal node discharges, and this polarity keeps any such dip out of the I-leading state. With Q leading, each flop dips just after its own edge, the edges are 90 degrees apart, and the other three flops hold the NOR low. seqok is therefore a static CMOS level with no filter, and it can be sampled on any edge of the 125 MHz reference clock.

The data edges are 90 degrees from the clock edges in quadrature, and 70 degrees (63 ps at 3.075 GHz) at 20 degrees of quadrature error. At ss with 0.4 V amplitude, seqok still held at plus or minus 40 degrees of error in both sequences and toggled at plus or minus 60 degrees with Q leading. The Q-leading state fails first, which fits its low sample, since the first stage's internal node must then rise through two stacked 0.6 um PMOS devices.

With en low the clock is gated off, the latch stays in reset, the followers are switched off, and the input buffers' feedback opens while their gates are clamped to vss. The block then draws no static current, and each tank node sees 6 fF into a grounded node. The buffer outputs then stop low, the flops have no clock and keep no state, and seqok is held low by the and2_1. The logic must therefore read seqok only while the detector is enabled, and a flip in the locked state is seen only when the detector is next turned on.

## Ports

| Port | Direction | Function |
|---|---|---|
| i, ib, q, qb | in | tank nodes, AC-coupled, 0.4 to 0.65 V amplitude per side |
| vtune | in | tuning voltage, gates only |
| vlow, vhigh | in | window ends from bias, gates only |
| clk | in | 125 MHz CMOS clock, decision on the rising edge |
| chop | in | CMOS, swaps the comparator inputs and the output sense |
| sel | in | CMOS, high selects the window check |
| en | in | CMOS, low turns the detector off |
| out | out | CMOS decision, see the table above |
| seqok | out | CMOS, high when I leads Q, low when Q leads or en is low |
| vdd, vss | supply | 1.2 V |

## Results

Schematic figures at tt (1.2 V, 25 C) from the testbench benches/quaddet.sp (`make quaddet`, run folder build/biasdet/quaddet-tt). The tank nodes are driven by 3 GHz sines of 0.5 V amplitude around vdd through 50 ohm, with Q lagging I by 90 degrees plus the forced error. The filter nodes start from .ic near their settled difference, and the run is 80 ns per error with chop high from 52 ns.

| Figure | Value |
|---|---|
| input capacitance per node at 3 GHz, en high | 2.4 fF |
| input capacitance per node at 3 GHz, en low | 5.6 fF |
| fa - fb at 0 degrees, 60 to 80 ns | -0.07 mV |
| fa - fb at +4 and -4 degrees, 60 to 80 ns | +94.8 and -94.9 mV |
| fa - fb at +4 and -4 degrees, 36 to 52 ns | +82.7 and -83.3 mV |
| gain, 60 to 80 ns window | 23.7 mV per degree |
| out at +4 degrees, chop low and high | high, high |
| out at -4 degrees, chop low and high | low, low |
| out at 0 degrees, chop low and high | high, low |
| window check, vtune 0.25 and 0.35 V against vlow | low, high |
| window check, vtune 0.85 and 0.95 V against vhigh | low, high |
| vtune disturbance during the vlow check (1.4 pF on vtune) | +0.8 and -0.6 mV peak |
| supply power, detector running at 3 GHz | 0.72 mW |
| supply current in the window check, tank sources stopped | 196 uA |
| supply current with en low | 8 nA |

The difference still moves by about 12 mV between the two windows, partly from settling and partly because the comparator's kickback onto the filters changes with chop, so the gain is known to about 15 %. The 0-degree decisions follow the chop state, so at tt the comparator and its kickback favour the plus input by more than the 0.07 to 0.3 mV of input. The two chopped trim searches are meant to remove it. The window-check supply current includes the input buffers, which idle at their self-bias point when the tank sources are stopped. Mismatch and the comparator offset were not run.

The same bench was run once at ss (`python3 -m bqs.spice benches/quaddet.sp --corner ss --dir build/quaddet/det-ss`, results file still titled tt). The decisions at +4 and -4 degrees follow the sign in both chopper states, the gain is 21.0 mV per degree and the detector draws 0.59 mW. The vhigh check at vtune 0.85 V reads high there, which is correct because the bench's vhigh is vdd - 0.3 V, 0.84 V at ss. The detector was not run at ff.

The sequence check was run from benches/quaddet_seq.sp (`make quaddet_seq CORNER=tt`, `CORNER=ss` and `CORNER=ff`, run folders build/biasdet/quaddet_seq-tt, -ss and -ff). The tank nodes are driven through 200 ohm, about the single-ended tank resistance at resonance, around a DC level 0.2 V below vdd. Each case runs 6 ns, and seqok is read over the last 3 ns. At 3.075 GHz every case below was run at 0 and plus or minus 20 degrees of quadrature error, and at 2.925 GHz in quadrature only. In every case seqok stayed within 0.2 mV of its rail over the window.

| Corner | Amplitude | seqok, I leading | seqok, Q leading | supply current, I leading |
|---|---|---|---|---|
| tt (1.2 V, 25 C) | 0.4 V | high | low | 609 uA |
| tt | 0.65 V | high | low | 642 uA |
| ss (1.14 V, 125 C, wcs) | 0.4 V | high | low | 478 uA |
| ss | 0.65 V | high | low | 531 uA |
| ff (1.26 V, -40 C, bcs) | 0.4 V | high | low | 681 uA |
| ff | 0.65 V | high | low | 697 uA |

Supply currents are at 3.075 GHz with the comparator idle. With Q leading the flops switch internally and the block draws 30 to 80 uA more. With en low seqok stayed below 1 uV at every corner.

The margin beyond 20 degrees was found at ss only, with 0.4 V at 3.075 GHz, from a one-off copy of the sequence bench that was not kept (errors of 40, 60 and 75 degrees each way, both sequences).

The sequence check and the buffer changes it needed add 300 to 350 uA at tt, measured against the previous netlist under the same drive in a one-off deck that was not kept. The detector is off when the loop is locked, so this does not add to the locked power.
