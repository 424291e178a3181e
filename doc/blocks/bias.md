# bias

The bias block makes every reference current and bias voltage of the synthesiser from one beta-multiplier cell. A 10 uA beta multiplier (NMOS 1:4 with a 9.4 kohm rppd source resistor, PMOS mirror) is started by an rppd pull-up of 150 kohm that turns on an NMOS kicking the PMOS gate low, and the pull-up is shorted once the core current flows. A distribution branch copies 10 uA into a PMOS diode with a 25 kohm resistor in its drain, so the cascode gate vbpc sits 0.25 V below the mirror gate vbpo and every PMOS mirror device keeps about 0.25 V across it. The current outputs are cascoded PMOS mirrors of this branch.

We set vb3 and vb2 from a 5 uA string that stands on a diode-connected NMOS (w 1 um, l 1 um), so both track the NMOS threshold. Above the diode a resistor llow sets the level of tap 0, and 31 equal segments (rppd w 2 um, l lstep) give taps 0 to 31. vb3 is tap 16 and vb2 is the tap chosen by trim[4:0] through a binary tree of NMOS pass gates, so code 16 gives vb2 = vb3. The tree carries no DC current. Both outputs carry 0.5 pF.

- To move vb3, change llow (520 ohm per um, 2.6 mV per um at 5 uA).
- To change the trim step, change lstep (130 ohm per um plus 35 ohm of contacts, 0.65 mV per um at 5 uA). vb3 moves by 16 times the change of one step, so retune llow after it.

A window string of four equal 5 kohm rppd resistors gives vhigh, vmid and vlow (3 vdd/4, vdd/2, vdd/4). Its 5 kohm Thevenin resistance at vmid, with 1 pF on the node, is what holds the loop filter through the hold switch. It is small next to R1 plus R3 in the filter's own charging path. The outer resistors are shortened by the on-resistance of the enable switches, so the taps land on 0.30, 0.60 and 0.90 V.

The charge-pump reference forces vlow (vdd/4) across rcp, a 12 kohm rppd of width 2 um like the loop filter's R1, with a PMOS-input amplifier driving a cascoded PMOS, and a twice-as-wide cascoded PMOS copies the 25 uA into iref_cp. iref_cp is then vdd/4 divided by rcp times two, so Icp R1 is a resistor ratio times vdd.

en low pulls both PMOS gates to vdd and the NMOS gate to vss, opens the start-up pull-up and the window string, and turns every output off.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| en | in | CMOS, low powers the block down |
| trim0 to trim4 | in | CMOS, trim code, trim4 is the MSB, code 16 gives vb2 = vb3 |
| vb3 | out | 0.50 V, string centre tap, gates only |
| vb2 | out | vb3 + (code - 16) times the trim step, gates only |
| vmid | out | vdd/2, 5 kohm source, 1 pF |
| vlow, vhigh | out | vdd/4 and 3 vdd/4 (0.30 and 0.90 V at 1.2 V) |
| iref_cp | out | 50 uA sourced into a diode-connected NMOS |
| itail, iqbuf, idiv | out | 100 uA each, sourced into a diode-connected NMOS |

## Results

Schematic figures at tt (1.2 V, 25 C) from the testbench benches/bias.sp (`make bias`, run folder build/biasdet/bias-tt). The current outputs are loaded by diode-connected NMOS devices.

| Figure | Value |
|---|---|
| itail, iqbuf, idiv | 99.9 uA each |
| iref_cp | 50.0 uA |
| vb3 | 0.5000 V |
| vb2 at codes 0, 16, 31 | vb3 - 9.62 mV, vb3, vb3 + 9.02 mV |
| trim step, (code 31 - code 0)/31 | 0.601 mV |
| vmid, vlow, vhigh | 0.600, 0.300, 0.900 V |
| supply power with all outputs loaded | 0.589 mW, of which 0.42 mW is the four output currents |
| supply current with en low | 4 nA |
| start-up, supply ramp 0 to 1.2 V in 1 us | itail passes 90 uA at 0.91 us |

The start-up was run from one supply ramp only. Corners, mismatch and supply steps were not run.
