.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 vb2 vb3 vmid vlow vhigh iref_cp itail iqbuf idiv idum

* Trim step is the current in the trim string (5 uA) times one segment, and vb3 sits 16 segments above llow.
* A 9.5 mV step is 0.52 degrees at the QVCO's 0.055 degrees per mV, and vb3 at 0.65 V lets both cores start.
.param lstep=13.9u llow=25u

* CONTROL
xien enb en vdd vss sg13g2_inv_1
xit0 trimb0 trim0 vdd vss sg13g2_inv_1
xit1 trimb1 trim1 vdd vss sg13g2_inv_1
xit2 trimb2 trim2 vdd vss sg13g2_inv_1
xit3 trimb3 trim3 vdd vss sg13g2_inv_1
xit4 trimb4 trim4 vdd vss sg13g2_inv_1
cw_enb enb vss 5f ; est. 30 um
cw_trimb0 trimb0 vss 3f ; est. 20 um
cw_trimb1 trimb1 vss 2f
cw_trimb2 trimb2 vss 2f
cw_trimb3 trimb3 vss 2f
cw_trimb4 trimb4 vss 2f

* BETA MULTIPLIER
xmn1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA unit
xmn2 vbp vbn ns vss sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=13.4u pd=13.4u ; four units
xrs ns vss vss rppd w=1u l=36u b=0 ; sets 10 uA
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6u pd=6u
xmp2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6u pd=6u
cw_vbn vbn vss 3f ; est. 20 um
cw_vbp vbp vss 2f
cw_ns ns vss 1f

* START-UP
xmpst vst enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cuts the start-up current when off
xrst vst st vss rppd w=0.5u l=290u b=0 ; 150 kohm, 8 uA
xmnsd st vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls st low once running
xmnso st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnst vbp st vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; kicks vbp low from zero current
cw_vst vst vss 1f
cw_st st vss 2f

* POWER-DOWN
xmpof1 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnof1 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpof2 vbpo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpof3 vgcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CASCODE BIAS
* vbpc sits one resistor drop below vbpo, which leaves about 0.25 V across every mirror device.
xmn3 vbpc vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xrc vbpo vbpc vss rppd w=0.5u l=48u b=0 ; 25 kohm
xmpd pd0 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6u pd=6u ; mirror unit, 10 uA
xmpc vbpo vbpc pd0 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=6u pd=6u ; cascode unit
cw_vbpc vbpc vss 10f ; est. 60 um
cw_vbpo vbpo vss 10f ; est. 60 um
cw_pd0 pd0 vss 1f

* CURRENT OUTPUTS
xmpt itd vbpo vdd vdd sg13_lv_pmos w=40u l=1u ng=10 as=3.7p ad=3.7p ps=45u pd=45u ; 100 uA
xmptc itail vbpc itd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=3.7p ad=3.7p ps=45u pd=45u
xmpq iqd vbpo vdd vdd sg13_lv_pmos w=40u l=1u ng=10 as=3.7p ad=3.7p ps=45u pd=45u ; 100 uA
xmpqc iqbuf vbpc iqd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=3.7p ad=3.7p ps=45u pd=45u
xmpv idd vbpo vdd vdd sg13_lv_pmos w=40u l=1u ng=10 as=3.7p ad=3.7p ps=45u pd=45u ; 100 uA
xmpvc idiv vbpc idd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=3.7p ad=3.7p ps=45u pd=45u
xmpu iud vbpo vdd vdd sg13_lv_pmos w=40u l=1u ng=10 as=3.7p ad=3.7p ps=45u pd=45u ; 100 uA, dummy CML load on the Q core
xmpuc idum vbpc iud vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=3.7p ad=3.7p ps=45u pd=45u
xmps isd vbpo vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA into the trim string
xmpsc tap31 vbpc isd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_itd itd vss 2f
cw_iqd iqd vss 2f
cw_idd idd vss 2f
cw_iud iud vss 2f
cw_isd isd vss 1f

* WINDOW STRING
* Four equal resistors give vdd/4, vdd/2 and 3 vdd/4. The 5 kohm source impedance of vmid holds the loop filter through its switch.
xmph wtop enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2p ad=2p ps=16u pd=16u ; 60 ohm header
xrw1 wtop vhigh vss rppd w=1u l=18.35u b=0 ; 5 kohm less the header
xrw2 vhigh vmid vss rppd w=1u l=19u b=0
xrw3 vmid vlow vss rppd w=1u l=19u b=0
xrw4 vlow wbot vss rppd w=1u l=18.35u b=0 ; 5 kohm less the footer
xmnf wbot en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6u pd=6u ; 60 ohm footer
xcmid vmid vss cap_cmim w=26u l=26u ; 1 pF, charge sharing with the hold switch
xclow vlow vss cap_cmim w=18u l=18u ; 0.5 pF, filters the pump reference
cw_wtop wtop vss 1f
cw_wbot wbot vss 1f

* PUMP REFERENCE
* The amplifier forces vlow (vdd/4) across rcp, so iref_cp is a resistor ratio times vdd for the loop filter's R1.
xmpat ta vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6u pd=6u ; 10 uA tail
xmpa1 vgcp vlow ta vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6u pd=6u ; pmos pair for 0.3 V
xmpa2 oa1 xcp ta vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6u pd=6u
xmna1 oa1 oa1 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror load, vgs near the output level
xmna2 vgcp oa1 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcca vgcp vss cap_cmim w=18u l=18u ; 0.5 pF dominant pole
xmpr rd vgcp vdd vdd sg13_lv_pmos w=10u l=1u ng=4 as=1.1p ad=1.1p ps=13u pd=13u ; 25 uA into rcp
xmprc xcp vbpc rd vdd sg13_lv_pmos w=10u l=0.5u ng=4 as=1.1p ad=1.1p ps=13u pd=13u
xrcp xcp vss vss rppd w=2u l=92.9u b=0 ; 12 kohm, same width as R1
xmpo od vgcp vdd vdd sg13_lv_pmos w=20u l=1u ng=8 as=2p ad=2p ps=25u pd=25u ; twice rcp current, 50 uA
xmpoc iref_cp vbpc od vdd sg13_lv_pmos w=20u l=0.5u ng=8 as=2p ad=2p ps=25u pd=25u
cw_ta ta vss 1f
cw_oa1 oa1 vss 1f
cw_vgcp vgcp vss 3f
cw_rd rd vss 1f
cw_xcp xcp vss 2f
cw_od od vss 2f

* TRIM STRING
xmnd vbd vbd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode, tracks the core's vth
xrlow vbd tap0 vss rppd w=0.5u l={llow} b=0 ; sets vb3
xrs0 tap0 tap1 vss rppd w=2u l={lstep} b=0 ; one trim step
xrs1 tap1 tap2 vss rppd w=2u l={lstep} b=0
xrs2 tap2 tap3 vss rppd w=2u l={lstep} b=0
xrs3 tap3 tap4 vss rppd w=2u l={lstep} b=0
xrs4 tap4 tap5 vss rppd w=2u l={lstep} b=0
xrs5 tap5 tap6 vss rppd w=2u l={lstep} b=0
xrs6 tap6 tap7 vss rppd w=2u l={lstep} b=0
xrs7 tap7 tap8 vss rppd w=2u l={lstep} b=0
xrs8 tap8 tap9 vss rppd w=2u l={lstep} b=0
xrs9 tap9 tap10 vss rppd w=2u l={lstep} b=0
xrs10 tap10 tap11 vss rppd w=2u l={lstep} b=0
xrs11 tap11 tap12 vss rppd w=2u l={lstep} b=0
xrs12 tap12 tap13 vss rppd w=2u l={lstep} b=0
xrs13 tap13 tap14 vss rppd w=2u l={lstep} b=0
xrs14 tap14 tap15 vss rppd w=2u l={lstep} b=0
xrs15 tap15 vb3 vss rppd w=2u l={lstep} b=0
xrs16 vb3 tap17 vss rppd w=2u l={lstep} b=0
xrs17 tap17 tap18 vss rppd w=2u l={lstep} b=0
xrs18 tap18 tap19 vss rppd w=2u l={lstep} b=0
xrs19 tap19 tap20 vss rppd w=2u l={lstep} b=0
xrs20 tap20 tap21 vss rppd w=2u l={lstep} b=0
xrs21 tap21 tap22 vss rppd w=2u l={lstep} b=0
xrs22 tap22 tap23 vss rppd w=2u l={lstep} b=0
xrs23 tap23 tap24 vss rppd w=2u l={lstep} b=0
xrs24 tap24 tap25 vss rppd w=2u l={lstep} b=0
xrs25 tap25 tap26 vss rppd w=2u l={lstep} b=0
xrs26 tap26 tap27 vss rppd w=2u l={lstep} b=0
xrs27 tap27 tap28 vss rppd w=2u l={lstep} b=0
xrs28 tap28 tap29 vss rppd w=2u l={lstep} b=0
xrs29 tap29 tap30 vss rppd w=2u l={lstep} b=0
xrs30 tap30 tap31 vss rppd w=2u l={lstep} b=0
cw_vbd vbd vss 1f
cw_tap0 tap0 vss 1f ; est. 6 um
cw_tap1 tap1 vss 1f
cw_tap2 tap2 vss 1f
cw_tap3 tap3 vss 1f
cw_tap4 tap4 vss 1f
cw_tap5 tap5 vss 1f
cw_tap6 tap6 vss 1f
cw_tap7 tap7 vss 1f
cw_tap8 tap8 vss 1f
cw_tap9 tap9 vss 1f
cw_tap10 tap10 vss 1f
cw_tap11 tap11 vss 1f
cw_tap12 tap12 vss 1f
cw_tap13 tap13 vss 1f
cw_tap14 tap14 vss 1f
cw_tap15 tap15 vss 1f
cw_tap17 tap17 vss 1f
cw_tap18 tap18 vss 1f
cw_tap19 tap19 vss 1f
cw_tap20 tap20 vss 1f
cw_tap21 tap21 vss 1f
cw_tap22 tap22 vss 1f
cw_tap23 tap23 vss 1f
cw_tap24 tap24 vss 1f
cw_tap25 tap25 vss 1f
cw_tap26 tap26 vss 1f
cw_tap27 tap27 vss 1f
cw_tap28 tap28 vss 1f
cw_tap29 tap29 vss 1f
cw_tap30 tap30 vss 1f
cw_tap31 tap31 vss 1f

* TAP SELECTOR
xms1_0 s1_0 trimb0 tap0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tree of 2:1 pass gates, no dc load
xms1_1 s1_0 trim0 tap1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_2 s1_1 trimb0 tap2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_3 s1_1 trim0 tap3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_4 s1_2 trimb0 tap4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_5 s1_2 trim0 tap5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_6 s1_3 trimb0 tap6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_7 s1_3 trim0 tap7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_8 s1_4 trimb0 tap8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_9 s1_4 trim0 tap9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_10 s1_5 trimb0 tap10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_11 s1_5 trim0 tap11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_12 s1_6 trimb0 tap12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_13 s1_6 trim0 tap13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_14 s1_7 trimb0 tap14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_15 s1_7 trim0 tap15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_16 s1_8 trimb0 vb3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_17 s1_8 trim0 tap17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_18 s1_9 trimb0 tap18 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_19 s1_9 trim0 tap19 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_20 s1_10 trimb0 tap20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_21 s1_10 trim0 tap21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_22 s1_11 trimb0 tap22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_23 s1_11 trim0 tap23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_24 s1_12 trimb0 tap24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_25 s1_12 trim0 tap25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_26 s1_13 trimb0 tap26 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_27 s1_13 trim0 tap27 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_28 s1_14 trimb0 tap28 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_29 s1_14 trim0 tap29 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_30 s1_15 trimb0 tap30 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1_31 s1_15 trim0 tap31 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_0 s2_0 trimb1 s1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_1 s2_0 trim1 s1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_2 s2_1 trimb1 s1_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_3 s2_1 trim1 s1_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_4 s2_2 trimb1 s1_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_5 s2_2 trim1 s1_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_6 s2_3 trimb1 s1_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_7 s2_3 trim1 s1_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_8 s2_4 trimb1 s1_8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_9 s2_4 trim1 s1_9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_10 s2_5 trimb1 s1_10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_11 s2_5 trim1 s1_11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_12 s2_6 trimb1 s1_12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_13 s2_6 trim1 s1_13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_14 s2_7 trimb1 s1_14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2_15 s2_7 trim1 s1_15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_0 s3_0 trimb2 s2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_1 s3_0 trim2 s2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_2 s3_1 trimb2 s2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_3 s3_1 trim2 s2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_4 s3_2 trimb2 s2_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_5 s3_2 trim2 s2_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_6 s3_3 trimb2 s2_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3_7 s3_3 trim2 s2_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4_0 s4_0 trimb3 s3_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4_1 s4_0 trim3 s3_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4_2 s4_1 trimb3 s3_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4_3 s4_1 trim3 s3_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms5_0 vb2 trimb4 s4_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms5_1 vb2 trim4 s4_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_s1_0 s1_0 vss 1f ; est. 6 um
cw_s1_1 s1_1 vss 1f
cw_s1_2 s1_2 vss 1f
cw_s1_3 s1_3 vss 1f
cw_s1_4 s1_4 vss 1f
cw_s1_5 s1_5 vss 1f
cw_s1_6 s1_6 vss 1f
cw_s1_7 s1_7 vss 1f
cw_s1_8 s1_8 vss 1f
cw_s1_9 s1_9 vss 1f
cw_s1_10 s1_10 vss 1f
cw_s1_11 s1_11 vss 1f
cw_s1_12 s1_12 vss 1f
cw_s1_13 s1_13 vss 1f
cw_s1_14 s1_14 vss 1f
cw_s1_15 s1_15 vss 1f
cw_s2_0 s2_0 vss 1f
cw_s2_1 s2_1 vss 1f
cw_s2_2 s2_2 vss 1f
cw_s2_3 s2_3 vss 1f
cw_s2_4 s2_4 vss 1f
cw_s2_5 s2_5 vss 1f
cw_s2_6 s2_6 vss 1f
cw_s2_7 s2_7 vss 1f
cw_s3_0 s3_0 vss 1f
cw_s3_1 s3_1 vss 1f
cw_s3_2 s3_2 vss 1f
cw_s3_3 s3_3 vss 1f
cw_s4_0 s4_0 vss 1f
cw_s4_1 s4_1 vss 1f

* DECOUPLING
xcvb3 vb3 vss cap_cmim w=18u l=18u ; 0.5 pF
xcvb2 vb2 vss cap_cmim w=18u l=18u ; 0.5 pF
.ends bias
