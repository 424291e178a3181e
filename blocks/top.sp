* The synthesiser's analog top, included by the loop decks and never listed as a cell.

* OSCILLATOR WITH BUFFERS AND DETECTOR
.subckt synth_tank ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi iqbuf
+ oip oin oqp oqn qd_vtune vlow vhigh qd_clk qd_chop qd_sel qd_en qd_out qd_seqok vdd vss
xvco ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi vdd vss qvco
xbuf ip in qp qn bip bin bqp bqn iqbuf vdd vss quadbuf
xwip bip oip vss txwire
xwin bin oin vss txwire
xwqp bqp oqp vss txwire
xwqn bqn oqn vss txwire
xdet ip in qp qn qd_vtune vlow vhigh qd_clk qd_chop qd_sel qd_en qd_out qd_seqok vdd vss quaddet

cw_ip ip vss 8f ; est. 50 um to buffer, divider and detector
cw_in in vss 8f ; est. 50 um
cw_qp qp vss 8f ; est. 50 um
cw_qn qn vss 8f ; est. 50 um
cw_bip bip vss 2f ; est. 10 um
cw_bin bin vss 2f ; est. 10 um
cw_bqp bqp vss 2f ; est. 10 um
cw_bqn bqn vss 2f ; est. 10 um
.ends

* OSCILLATOR WITH EVERY LOAD
* Everything that loads the two tanks, so the tuning bench sees exactly the loop's loads.
.subckt synth_vco ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi iqbuf idiv idum p0 p1 p2 p3 div
+ oip oin oqp oqn qd_vtune vlow vhigh qd_clk qd_chop qd_sel qd_en qd_out qd_seqok vdd vss
xtank ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi iqbuf
+ oip oin oqp oqn qd_vtune vlow vhigh qd_clk qd_chop qd_sel qd_en qd_out qd_seqok vdd vss synth_tank
xdiv ip in p0 p1 p2 p3 div idiv vdd vss mmd

* The Q core sees a copy of the divider's CML input, loaded by its own level converter.
xdummy qp qn vss vss dop don idum vdd vss div23_cml
xdummyc don dop dck vdd vss cml2cmos
cw_dck dck vss 2f ; est. 10 um
cw_dop dop vss 3f ; est. 20 um
cw_don don vss 3f ; est. 20 um
.ends

* OSCILLATOR WITH ITS TANK LOADS
* The loads the loop puts on both tanks, less the divider's TSPC cells, which do not load a tank. The
* divider's input cell has its modulus input held, and the Q core sees the same dummy as in the loop.
.subckt synth_load ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi iqbuf idiv idum
+ oip oin oqp oqn qd_vtune vlow vhigh qd_clk qd_chop qd_sel qd_en qd_out qd_seqok vdd vss
xtank ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi iqbuf
+ oip oin oqp oqn qd_vtune vlow vhigh qd_clk qd_chop qd_sel qd_en qd_out qd_seqok vdd vss synth_tank
xdivin ip in vss vss dip din idiv vdd vss div23_cml
xdivinc din dip dck vdd vss cml2cmos
xdummy qp qn vss vss dop don idum vdd vss div23_cml
xdummyc don dop dqk vdd vss cml2cmos
cw_dip dip vss 3f ; est. 20 um
cw_din din vss 3f ; est. 20 um
cw_dck dck vss 3f ; est. 20 um
cw_dop dop vss 3f ; est. 20 um
cw_don don vss 3f ; est. 20 um
cw_dqk dqk vss 2f ; est. 10 um
.ends

* SYNTHESISER
.subckt bitquadsynth refin oip oin oqp oqn div_out p0 p1 p2 p3 band0 band1 band2
+ trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 bias_en run seq byp pfd_en hold
+ qd_en qd_clk qd_chop qd_sel qd_out qd_seqok amphi refloss vdd vss

* LOGIC INTERFACE
* The modulator's word and the divider clock cross through standard-cell buffers, as they will
* in the routed logic. Static controls come straight from the logic's own output cells.
xbp0 pb0 p0 vdd vss sg13g2_buf_1
xbp1 pb1 p1 vdd vss sg13g2_buf_1
xbp2 pb2 p2 vdd vss sg13g2_buf_1
xbp3 pb3 p3 vdd vss sg13g2_buf_1
xbdiv div_out div vdd vss sg13g2_buf_2

* BIAS
xbias vdd vss bias_en run trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 vb2 vb3 vmid
+ vlow vhigh iref_cp itail iqbuf idiv idum bias

* LOOP
xref refin ref vdd vss refbuf
xpfd ref div pfd_en up upb dn dnb refloss vdd vss pfd
xcp up upb dn dnb iref_cp cpout vdd vss chargepump
xlf cpout vtune hold vmid vss loopfilter
xsynth ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi iqbuf idiv idum pb0 pb1 pb2 pb3 div
+ oip oin oqp oqn vtune vlow vhigh qd_clk qd_chop qd_sel qd_en qd_out qd_seqok vdd vss synth_vco

* WIRE LOADS
cw_ref ref vss 10f ; est. 60 um
cw_div div vss 10f ; est. 60 um
cw_up up vss 2f ; est. 10 um
cw_upb upb vss 2f ; est. 10 um
cw_dn dn vss 2f ; est. 10 um
cw_dnb dnb vss 2f ; est. 10 um
cw_cpout cpout vss 5f ; est. 30 um
cw_vtune vtune vss 17f ; est. 100 um to the varactors and detector
cw_vb2 vb2 vss 17f ; est. 100 um
cw_vb3 vb3 vss 17f ; est. 100 um
cw_vmid vmid vss 10f ; est. 60 um
cw_vlow vlow vss 10f ; est. 60 um
cw_vhigh vhigh vss 10f ; est. 60 um
cw_itail itail vss 17f ; est. 100 um
cw_iqbuf iqbuf vss 17f ; est. 100 um
cw_idiv idiv vss 17f ; est. 100 um
cw_idum idum vss 17f ; est. 100 um
cw_iref_cp iref_cp vss 10f ; est. 60 um
cw_run run vss 10f ; est. 60 um
cw_seq seq vss 17f ; est. 100 um to both cores
cw_byp byp vss 17f ; est. 100 um to both cores
cw_amp0 amp0 vss 10f ; est. 60 um
cw_amp1 amp1 vss 10f ; est. 60 um
cw_amp2 amp2 vss 10f ; est. 60 um
cw_amp3 amp3 vss 10f ; est. 60 um
cw_amphi amphi vss 10f ; est. 60 um
cw_qd_seqok qd_seqok vss 10f ; est. 60 um
.ends
