.subckt mmd ckp ckn qp qn p0 p1 p2 p3 out ibias vdd vss delay=0 latency=1 fin=3e9
* fin must be the run's own input frequency, because the input to output delay is applied as a phase at fin.
.param turns={fin * delay}

* ROTATED INPUT
* qp - qn lags ckp - ckn by a quarter cycle, so rot crosses zero rising delay after ckp - ckn does. Its unit amplitude
* gives the edge below the same slope at any swing.
brot rot vss v = (cos(2 * pi * turns) * v(ckp, ckn) + sin(2 * pi * turns) * v(qp, qn))
+ / sqrt(v(ckp, ckn)^2 + v(qp, qn)^2)

* INPUTS
* The cells count falling crossings of rot. Their four clock delays (84 ps) bring the last cell's edge near the trough
* of rot, a quarter cycle before the rising crossing that places out, so the gate opens while rot is low.
aclk [%vd(vss rot)] [ck0] mmd_clock_in
.model mmd_clock_in adc_bridge in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p
aprog [p0 p1 p2 p3] [pw0 pw1 pw2 pw3] mmd_word_in
.model mmd_word_in adc_bridge in_low={vdd/2 - 0.1} in_high={vdd/2 + 0.1} rise_delay=10p fall_delay=10p
atop mod4 mmd_high
.model mmd_high d_pullup

* P LATENCY
* With latency 1 the word is registered just after the rising edge of out and counts in the cycle after, as in the
* transistor divider. With latency 0 it goes straight to the cells.
vlatency latency vss {latency * vdd}
alatency [latency] [registered] mmd_word_in
adirect registered direct mmd_inv
areg0 pw0 held null null pr0 null mmd_dff
areg1 pw1 held null null pr1 null mmd_dff
areg2 pw2 held null null pr2 null mmd_dff
areg3 pw3 held null null pr3 null mmd_dff
asel0r [pr0 registered] pk0r mmd_and
asel1r [pr1 registered] pk1r mmd_and
asel2r [pr2 registered] pk2r mmd_and
asel3r [pr3 registered] pk3r mmd_and
asel0d [pw0 direct] pk0d mmd_and
asel1d [pw1 direct] pk1d mmd_and
asel2d [pw2 direct] pk2d mmd_and
asel3d [pw3 direct] pk3d mmd_and
asel0 [pk0r pk0d] pd0 mmd_or
asel1 [pk1r pk1d] pd1 mmd_or
asel2 [pk2r pk2d] pd2 mmd_or
asel3 [pk3r pk3d] pd3 mmd_or

* CELL 0
ahold0 [m0 pd0] hold0 mmd_and
ahinv0 hold0 holdb0 mmd_inv
ad0 [qb0 holdb0] d0 mmd_and
aq0 d0 ck0 null null ck1 qb0 mmd_dff
adm0 [m1 ck1] dm0 mmd_and
am0 dm0 ck0 null null m0 mb0 mmd_dff

* CELL 1
ahold1 [m1 pd1] hold1 mmd_and
ahinv1 hold1 holdb1 mmd_inv
ad1 [qb1 holdb1] d1 mmd_and
aq1 d1 ck1 null null ck2 qb1 mmd_dff
adm1 [m2 ck2] dm1 mmd_and
am1 dm1 ck1 null null m1 mb1 mmd_dff

* CELL 2
ahold2 [m2 pd2] hold2 mmd_and
ahinv2 hold2 holdb2 mmd_inv
ad2 [qb2 holdb2] d2 mmd_and
aq2 d2 ck2 null null ck3 qb2 mmd_dff
adm2 [m3 ck3] dm2 mmd_and
am2 dm2 ck2 null null m2 mb2 mmd_dff

* CELL 3
ahold3 [m3 pd3] hold3 mmd_and
ahinv3 hold3 holdb3 mmd_inv
ad3 [qb3 holdb3] d3 mmd_and
aq3 d3 ck3 null null ck4 qb3 mmd_dff
adm3 [mod4 ck4] dm3 mmd_and
am3 dm3 ck3 null null m3 mb3 mmd_dff

* OUTPUT
* The rising edge is a smooth function of rot gated by the last cell, so the solver places it, where an edge from a
* bridge moves in whole time steps. A flip-flop on the next rising crossing of rot holds out high, and out falls on
* its edge, on a time step, since the PFD and the modulator use the rising edge only.
aedge [rot] [edge] mmd_edge_in
.model mmd_edge_in adc_bridge in_low=0.49 in_high=0.5 rise_delay=1p fall_delay=1p
ahold ck4 edge null null held null mmd_hold
.model mmd_hold d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p
aout [ck4 held] [gate hold] mmd_out
.model mmd_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
bout out vss v = v(vdd, vss) * (1 - (1 - v(gate) * (1 + tanh(40 * v(rot, vss))) / 2) * (1 - v(hold)))
* The capacitor's truncation error makes the solver put time points on the 3 ps edge, which it would otherwise step
* across at the full step.
cout out vss 100f

.model mmd_and d_and rise_delay=10p fall_delay=10p
.model mmd_inv d_inverter rise_delay=10p fall_delay=10p
.model mmd_or d_or rise_delay=1p fall_delay=1p
.model mmd_dff d_dff clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p

* BIAS INPUT LOAD
rbias ibias vss 5k
.ends
