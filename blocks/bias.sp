.subckt bias vdd vss en run trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 vb2 vb3 vmid vlow vhigh iref_cp itail iqbuf idiv idum

* GATE LEVELS
* The three values hold at tt. The lengths below take 10.4 uA in the string, the diode at 0.365 V and 4.3 mV across
* the run switch, so at the other corners the levels follow the diode's threshold and the string current.
.param vrun=0.43 ; vb3 with run high, V
.param vstart=0.65 ; vb3 with run low, V
.param vstep=2.7m ; vb2 - vb3 a trim code, V
.param lstep={(vstep/1.044e-05 - 35)/129.2*1e-6} ; rppd w=2u is 129.2 ohm/um plus 35 ohm
.param lstart={((vstart - vrun + 4.3e-3)/1.044e-05 - 141)/507.6*1e-6} ; rppd w=0.5u is 507.6 ohm/um plus 141 ohm
.param lrun={((vrun - 0.3696 - 16*vstep)/1.044e-05 - 141)/507.6*1e-6} ; under 1 um for vrun below 0.425 V

* CONTROL
xien enb en vdd vss sg13g2_inv_1
xit0 trimb0 trim0 vdd vss sg13g2_inv_1
xit1 trimb1 trim1 vdd vss sg13g2_inv_1
xit2 trimb2 trim2 vdd vss sg13g2_inv_1
xit3 trimb3 trim3 vdd vss sg13g2_inv_1
xit4 trimb4 trim4 vdd vss sg13g2_inv_1
xii0 icpb0 icp0 vdd vss sg13g2_inv_1
xii1 icpb1 icp1 vdd vss sg13g2_inv_1
xii2 icpb2 icp2 vdd vss sg13g2_inv_1
xii3 icpb3 icp3 vdd vss sg13g2_inv_1
xia0 ampb0 amp0 vdd vss sg13g2_inv_1
xia1 ampb1 amp1 vdd vss sg13g2_inv_1
xia2 ampb2 amp2 vdd vss sg13g2_inv_1
xia3 ampb3 amp3 vdd vss sg13g2_inv_1
cw_enb enb vss 5f ; est. 30 um
cw_trimb0 trimb0 vss 3f ; est. 20 um
cw_trimb1 trimb1 vss 2f
cw_trimb2 trimb2 vss 2f
cw_trimb3 trimb3 vss 2f
cw_trimb4 trimb4 vss 2f
cw_icpb0 icpb0 vss 2f ; est. 12 um
cw_icpb1 icpb1 vss 2f ; est. 12 um
cw_icpb2 icpb2 vss 2f ; est. 12 um
cw_icpb3 icpb3 vss 2f ; est. 12 um
cw_ampb0 ampb0 vss 2f ; est. 12 um
cw_ampb1 ampb1 vss 2f ; est. 12 um
cw_ampb2 ampb2 vss 2f ; est. 12 um
cw_ampb3 ampb3 vss 2f ; est. 12 um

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
xmpt0 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; eight units, 80 uA at code 0
xmpt1 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpt2 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpt3 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpt4 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpt5 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpt6 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpt7 itd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmptc itail vbpc itd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xmps isd vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 10 uA into the trim string
xmpsc tap31 vbpc isd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
cw_itd itd vss 2f
cw_isd isd vss 1f

* TAIL CODE
* Units of one 4 um finger. The reference's 2 um fingers run 4 % high in these copies.
* Each bit steers its current to itail or to a dump diode after a cascode whose gate never moves. Switching
* the cascode gates between vbpc and vdd kicked vbpo by up to 20 mV at every code step, and the string taps
* stayed low for about 100 ns after the count ended.
xmpb0_0 bd0 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
xmpbc0 ck0 vbpc bd0 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, gate held
xmpon0 itail ampb0 ck0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; steered to itail
xmpoff0 dump amp0 ck0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; or to the dump
xmpb1_0 bd1 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xmpb1_1 bd1 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpbc1 ck1 vbpc bd1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpon1 itail ampb1 ck1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpoff1 dump amp1 ck1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmpb2_0 bd2 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 40 uA
xmpb2_1 bd2 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb2_2 bd2 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb2_3 bd2 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpbc2 ck2 vbpc bd2 vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmpon2 itail ampb2 ck2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmpoff2 dump amp2 ck2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmpb3_0 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 80 uA
xmpb3_1 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3_2 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3_3 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3_4 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3_5 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3_6 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb3_7 bd3 vbpo vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpbc3 ck3 vbpc bd3 vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xmpon3 itail ampb3 ck3 vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xmpoff3 dump amp3 ck3 vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
cw_bd0 bd0 vss 1f ; est. 6 um
cw_ck0 ck0 vss 2f ; est. 10 um
cw_bd1 bd1 vss 1f ; est. 6 um
cw_ck1 ck1 vss 2f ; est. 10 um
cw_bd2 bd2 vss 1f ; est. 6 um
cw_ck2 ck2 vss 2f ; est. 10 um
cw_bd3 bd3 vss 1f ; est. 6 um
cw_ck3 ck3 vss 2f ; est. 10 um
xmdump dump dump vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; as the core's diode, so ck stays put
cw_dump dump vss 3f ; est. 20 um

* WINDOW STRING
* Four equal resistors give vdd/4, vdd/2 and 3 vdd/4. The 5 kohm source impedance of vmid holds the loop filter through its switch.
xmph wtop enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2p ad=2p ps=16u pd=16u ; 60 ohm header
xrw1 wtop vhigh vss rppd w=1u l=18.35u b=0 ; 5 kohm less the header
xrw2 vhigh vmid vss rppd w=1u l=19u b=0
xrw3 vmid vlow vss rppd w=1u l=19u b=0
xrw4 vlow wbot vss rppd w=1u l=18.35u b=0 ; 5 kohm less the footer
xmnf wbot en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6u pd=6u ; 60 ohm footer
xcmid vmid vss cap_cmim w=26u l=26u ; 1 pF, charge sharing with the hold switch
xclow vlow vss cap_cmim w=18u l=18u ; 0.5 pF
cw_wtop wtop vss 1f
cw_wbot wbot vss 1f

* PUMP REFERENCE
* A current-mode bandgap. The amplifier holds ba and bb equal, so each branch carries Vbe/rb + Vt ln 8/ra, a
* bandgap voltage of about 1.2 V over rb. Only the diodes and resistors set it, so it does not move with vdd, and
* with rb and ra of R1's width Icp R1 is a ratio of rppd lengths times the bandgap voltage.
.param lrb=939u ; rb 121 kohm, w 2 um like R1
.param lra=122u ; ra 15.8 kohm, sets the PTAT share
xmpra ba vgcp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.44p ad=5.44p ps=33.4u pd=33.4u ; three DAC units, 10 uA
xmprb bb vgcp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xrba ba vss vss rppd w=2u l={lrb} b=0 ; rb
xrbb bb vss vss rppd w=2u l={lrb} b=0
xrra bb eb vss rppd w=2u l={lra} b=0 ; ra
xqa vss vss ba pnpMPA ; one unit
xqb1 vss vss eb pnpMPA ; eight units around xqa
xqb2 vss vss eb pnpMPA
xqb3 vss vss eb pnpMPA
xqb4 vss vss eb pnpMPA
xqb5 vss vss eb pnpMPA
xqb6 vss vss eb pnpMPA
xqb7 vss vss eb pnpMPA
xqb8 vss vss eb pnpMPA
xman1 nd bb nt vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u ; nmos pair, inputs near Vbe
xman2 vgcp ba nt vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
xmant nt vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA tail
xmal1 nd nd vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.7u ; mirror load, the DAC units' density
xmal2 vgcp nd vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.7u
xcca vdd vgcp cap_cmim w=18u l=18u ; 0.5 pF to vdd, so vgcp follows supply steps
cw_ba ba vss 3f ; est. 20 um
cw_bb bb vss 3f ; est. 20 um
cw_eb eb vss 2f ; est. 12 um
cw_nd nd vss 1f
cw_nt nt vss 1f
cw_vgcp vgcp vss 10f ; est. 60 um to the DAC

* REFERENCE START-UP
* The bandgap also rests with no current. While its sense copy carries less than the 1.2 uA sink, kick pulls
* vgcp low.
xmpss sen vgcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; one DAC unit
xmnss sen vbn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 1.2 uA
xmnsf sen enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sen low while off
xnkick kick sen enb vdd vss sg13g2_nor2_1
xmnkick vgcp kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, the amplifier wins
cw_sen sen vss 1f
cw_kick kick vss 1f

* PUMP CODE
* iref_cp is (9 + code) units of a third of the branch current, so the pump's 1:3 mirror gives
* 90 uA + 10 uA x code. Off bits are steered into a diode like the pump's reference, so their drains stay put.
xmpc0 iref_cp vgcp vdd vdd sg13_lv_pmos w=72u l=2u ng=9 as=13.6p ad=13.6p ps=83.4u pd=83.4u ; nine units, 30 uA at code 0
xmpc1 cd0 vgcp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; one unit
xmpc2 cd1 vgcp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u ; two units
xmpc3 cd2 vgcp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u ; four units
xmpc4 cd3 vgcp vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u ; eight units
xmpcon0 iref_cp icpb0 cd0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steered to iref_cp, 1 um a unit
xmpcoff0 dump_cp icp0 cd0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; or to the dump
xmpcon1 iref_cp icpb1 cd1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpcoff1 dump_cp icp1 cd1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpcon2 iref_cp icpb2 cd2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmpcoff2 dump_cp icp2 cd2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmpcon3 iref_cp icpb3 cd3 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14u pd=9.36u
xmpcoff3 dump_cp icp3 cd3 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14u pd=9.36u
xmndcp dump_cp dump_cp vss vss sg13_lv_nmos w=12u l=1u ng=10 as=2.45p ad=2.04p ps=18.5u pd=15.4u ; as the pump's reference unit
cw_cd0 cd0 vss 1f ; est. 6 um
cw_cd1 cd1 vss 1f
cw_cd2 cd2 vss 1f
cw_cd3 cd3 vss 1f
cw_dump_cp dump_cp vss 2f ; est. 12 um

* CML CURRENTS
* iqbuf, idiv and idum come from the bandgap, not the beta multiplier. The beta multiplier's current goes as one
* over mobility times rppd squared and fell to 63 uA at ss, wcs and -40 C, where the divider's CML cell lost edges.
* A bandgap voltage over rppd moves only with the rppd corner.
xmpr nr vgcp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.44p ad=5.44p ps=33.4u pd=33.4u ; three DAC units, 10 uA
xmnr nr nr vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnr2 vbrc nr vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xrr vbro vbrc vss rppd w=0.5u l=23u b=0 ; 12 kohm, 0.12 V at every corner. With 25 kohm xmnr2 sank 9 % short at ss and -40 C
xmprd prd vbro vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 4 um finger, the outputs' unit
xmprc vbro vbrc prd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode unit
xmnrof nr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmprof vbro en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpq iqd vbro vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=4.4p ad=4.4p ps=54u pd=54u ; twelve units, 120 uA
xmpqc iqbuf vbrc iqd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=4.4p ad=4.4p ps=54u pd=54u
xmpv idd vbro vdd vdd sg13_lv_pmos w=52u l=1u ng=13 as=4.76p ad=4.76p ps=58.5u pd=58.5u ; thirteen units, 130 uA, for the CML cell's margin at ss and -40 C
xmpvc idiv vbrc idd vdd sg13_lv_pmos w=52u l=0.5u ng=13 as=4.76p ad=4.76p ps=58.5u pd=58.5u
xmpu iud vbro vdd vdd sg13_lv_pmos w=52u l=1u ng=13 as=4.76p ad=4.76p ps=58.5u pd=58.5u ; 130 uA, as idiv for the Q core's dummy CML cell
xmpuc idum vbrc iud vdd sg13_lv_pmos w=52u l=0.5u ng=13 as=4.76p ad=4.76p ps=58.5u pd=58.5u
cw_nr nr vss 1f
cw_vbrc vbrc vss 10f ; est. 60 um
cw_vbro vbro vss 10f ; est. 60 um
cw_prd prd vss 1f
cw_iqd iqd vss 2f
cw_idd idd vss 2f
cw_iud iud vss 2f

* TRIM STRING
xmnd vbd vbd vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; diode, 2 um fingers like the core devices
xrstart vbd sr vss rppd w=0.5u l={lstart} b=0 ; start-up lift
xmnrun sr run vbd vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; shorts the lift while running
xrrun sr tap0 vss rppd w=0.5u l={lrun} b=0 ; running level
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
xrs15 tap15 tap16 vss rppd w=2u l={lstep} b=0
xrs16 tap16 tap17 vss rppd w=2u l={lstep} b=0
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
cw_sr sr vss 1f ; est. 6 um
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
cw_tap16 tap16 vss 1f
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
* A tree of 2:1 transmission gates. NMOS gates alone would have under 0.45 V of drive at the top taps at ss.
xmsn1_0 s1_0 trimb0 tap0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no dc load
xmsp1_0 s1_0 trim0 tap0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_1 s1_0 trim0 tap1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_1 s1_0 trimb0 tap1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_2 s1_1 trimb0 tap2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_2 s1_1 trim0 tap2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_3 s1_1 trim0 tap3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_3 s1_1 trimb0 tap3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_4 s1_2 trimb0 tap4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_4 s1_2 trim0 tap4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_5 s1_2 trim0 tap5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_5 s1_2 trimb0 tap5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_6 s1_3 trimb0 tap6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_6 s1_3 trim0 tap6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_7 s1_3 trim0 tap7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_7 s1_3 trimb0 tap7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_8 s1_4 trimb0 tap8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_8 s1_4 trim0 tap8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_9 s1_4 trim0 tap9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_9 s1_4 trimb0 tap9 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_10 s1_5 trimb0 tap10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_10 s1_5 trim0 tap10 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_11 s1_5 trim0 tap11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_11 s1_5 trimb0 tap11 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_12 s1_6 trimb0 tap12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_12 s1_6 trim0 tap12 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_13 s1_6 trim0 tap13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_13 s1_6 trimb0 tap13 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_14 s1_7 trimb0 tap14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_14 s1_7 trim0 tap14 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_15 s1_7 trim0 tap15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_15 s1_7 trimb0 tap15 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_16 s1_8 trimb0 tap16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_16 s1_8 trim0 tap16 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_17 s1_8 trim0 tap17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_17 s1_8 trimb0 tap17 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_18 s1_9 trimb0 tap18 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_18 s1_9 trim0 tap18 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_19 s1_9 trim0 tap19 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_19 s1_9 trimb0 tap19 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_20 s1_10 trimb0 tap20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_20 s1_10 trim0 tap20 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_21 s1_10 trim0 tap21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_21 s1_10 trimb0 tap21 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_22 s1_11 trimb0 tap22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_22 s1_11 trim0 tap22 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_23 s1_11 trim0 tap23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_23 s1_11 trimb0 tap23 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_24 s1_12 trimb0 tap24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_24 s1_12 trim0 tap24 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_25 s1_12 trim0 tap25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_25 s1_12 trimb0 tap25 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_26 s1_13 trimb0 tap26 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_26 s1_13 trim0 tap26 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_27 s1_13 trim0 tap27 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_27 s1_13 trimb0 tap27 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_28 s1_14 trimb0 tap28 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_28 s1_14 trim0 tap28 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_29 s1_14 trim0 tap29 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_29 s1_14 trimb0 tap29 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_30 s1_15 trimb0 tap30 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_30 s1_15 trim0 tap30 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1_31 s1_15 trim0 tap31 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp1_31 s1_15 trimb0 tap31 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_0 s2_0 trimb1 s1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_0 s2_0 trim1 s1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_1 s2_0 trim1 s1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_1 s2_0 trimb1 s1_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_2 s2_1 trimb1 s1_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_2 s2_1 trim1 s1_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_3 s2_1 trim1 s1_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_3 s2_1 trimb1 s1_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_4 s2_2 trimb1 s1_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_4 s2_2 trim1 s1_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_5 s2_2 trim1 s1_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_5 s2_2 trimb1 s1_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_6 s2_3 trimb1 s1_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_6 s2_3 trim1 s1_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_7 s2_3 trim1 s1_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_7 s2_3 trimb1 s1_7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_8 s2_4 trimb1 s1_8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_8 s2_4 trim1 s1_8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_9 s2_4 trim1 s1_9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_9 s2_4 trimb1 s1_9 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_10 s2_5 trimb1 s1_10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_10 s2_5 trim1 s1_10 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_11 s2_5 trim1 s1_11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_11 s2_5 trimb1 s1_11 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_12 s2_6 trimb1 s1_12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_12 s2_6 trim1 s1_12 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_13 s2_6 trim1 s1_13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_13 s2_6 trimb1 s1_13 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_14 s2_7 trimb1 s1_14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_14 s2_7 trim1 s1_14 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2_15 s2_7 trim1 s1_15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2_15 s2_7 trimb1 s1_15 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_0 s3_0 trimb2 s2_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_0 s3_0 trim2 s2_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_1 s3_0 trim2 s2_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_1 s3_0 trimb2 s2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_2 s3_1 trimb2 s2_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_2 s3_1 trim2 s2_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_3 s3_1 trim2 s2_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_3 s3_1 trimb2 s2_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_4 s3_2 trimb2 s2_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_4 s3_2 trim2 s2_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_5 s3_2 trim2 s2_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_5 s3_2 trimb2 s2_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_6 s3_3 trimb2 s2_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_6 s3_3 trim2 s2_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3_7 s3_3 trim2 s2_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp3_7 s3_3 trimb2 s2_7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn4_0 s4_0 trimb3 s3_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp4_0 s4_0 trim3 s3_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn4_1 s4_0 trim3 s3_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp4_1 s4_0 trimb3 s3_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn4_2 s4_1 trimb3 s3_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp4_2 s4_1 trim3 s3_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn4_3 s4_1 trim3 s3_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp4_3 s4_1 trimb3 s3_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn5_0 sel trimb4 s4_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp5_0 sel trim4 s4_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn5_1 sel trim4 s4_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp5_1 sel trimb4 s4_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
cw_sel sel vss 2f ; est. 12 um

* SOURCE BIAS
* The output sources' gates hang on a diode of their own. Kicks from the class-AB capacitors must stay off vbn and
* vbpo, because they upset the beta multiplier for about 200 ns.
xmnfs vbsp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xmpfs vbsp vbsp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; like the unit
xcfs vbsp vdd cap_cmim w=25.8u l=25.8u ; 1 pF
cw_vbsp vbsp vss 3f ; est. 20 um

* FOLLOWERS
* Folded-cascode first stage into an NMOS output stage, in unity gain. The NMOS pair takes the lowest tap at
* 0.40 V with room for its tail, and the fold keeps the pair's drains high. The output source is coupled to the
* first stage through xcg, so it sources well above its 80 uA while the output rises.
* The gate networks in the core draw 40 uA when run toggles and still 5 uA 180 ns later, so the output must
* stay under 30 ohm up to 1 MHz. The tails and fold sources take their bias from vbsp and a local diode, because
* at these sizes the tail drains kicked vbn by 2.7 mV when run toggled and upset the string current.
xmfbp vbnf vbsp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 10 uA
xmfbn vbnf vbnf vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; tail diode, the tails' density
xcbn vbnf vss cap_cmim w=25.8u l=25.8u ; 1 pF, takes the tail kicks
cw_vbnf vbnf vss 3f ; est. 20 um
xmfa2 fb2 sel ft2 vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; input pair, 20 uA each
xmfb2 fa2 vb2 ft2 vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmft2 ft2 vbnf vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 40 uA, wide for room at the lowest tap
xmfsa2 fa2 vbsp vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 30 uA a side, 10 uA folds
xmfsb2 fb2 vbsp vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xmfca2 fd2 vbpc fa2 vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; fold
xmfcb2 fo2 vbpc fb2 vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmfl2 fd2 fd2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xmfm2 fo2 fd2 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfo2 vb2 fo2 vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; eight mirror devices, 80 uA, short for less gate on fo2
xmfs2 vb2 fg2 vdd vdd sg13_lv_pmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; eight units, 80 uA
xrg2 vbsp fg2 vss rppd w=0.5u l=197u b=0 ; 100 kohm
xcg2 fo2 fg2 cap_cmim w=18.3u l=18.3u ; class AB
xcc2 fo2 fz2 cap_cmim w=18.3u l=18.3u ; Miller
xrz2 fz2 vb2 vss rppd w=1u l=11.4u b=0 ; zero resistor
xcl2 vb2 vss cap_cmim w=25.8u l=25.8u ; holds the output at 3 GHz
xmfn2 vb2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gates to vss with en low
xmfa3 fb3 tap16 ft3 vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmfb3 fa3 vb3 ft3 vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmft3 ft3 vbnf vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xmfsa3 fa3 vbsp vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xmfsb3 fb3 vbsp vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xmfca3 fd3 vbpc fa3 vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmfcb3 fo3 vbpc fb3 vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmfl3 fd3 fd3 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfm3 fo3 fd3 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfo3 vb3 fo3 vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmfs3 vb3 fg3 vdd vdd sg13_lv_pmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xrg3 vbsp fg3 vss rppd w=0.5u l=197u b=0
xcg3 fo3 fg3 cap_cmim w=18.3u l=18.3u
xcc3 fo3 fz3 cap_cmim w=18.3u l=18.3u
xrz3 fz3 vb3 vss rppd w=1u l=11.4u b=0
xcl3 vb3 vss cap_cmim w=25.8u l=25.8u
xmfn3 vb3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_ft2 ft2 vss 1f ; est. 6 um
cw_fa2 fa2 vss 1f ; est. 6 um
cw_fb2 fb2 vss 1f ; est. 6 um
cw_fd2 fd2 vss 1f ; est. 6 um
cw_fo2 fo2 vss 2f ; est. 12 um
cw_fz2 fz2 vss 1f ; est. 6 um
cw_fg2 fg2 vss 2f ; est. 12 um
cw_ft3 ft3 vss 1f ; est. 6 um
cw_fa3 fa3 vss 1f ; est. 6 um
cw_fb3 fb3 vss 1f ; est. 6 um
cw_fd3 fd3 vss 1f ; est. 6 um
cw_fo3 fo3 vss 2f ; est. 12 um
cw_fz3 fz3 vss 1f ; est. 6 um
cw_fg3 fg3 vss 2f ; est. 12 um
.ends bias
