* Two class-C cores with in-phase coupling after An In-Phase-Coupled Class-C Quadrature VCO
* with Tunable Phase Error (section II). Band code 0 is the highest frequency.
.subckt qvco_core ip in qp qn lip lin lqp lqn ctapi ctapq vtune band0 band1 band2 vb2 vb3 seq byp itail amphi vdd vss

* COIL STRAPS
* Wide top-metal straps from the coil pins to the tank nodes, estimated, so plain resistors.
rstrap_ip lip ip 0.25 ; est. 30 um of top metal
rstrap_in lin in 0.25 ; est. 30 um of top metal
rstrap_qp lqp qp 0.25 ; est. 30 um of top metal
rstrap_qn lqn qn 0.25 ; est. 30 um of top metal

* TANK SUPPLY
* One R2 per core, because a shared tap carries both cores' 2f current and pulls them in phase.
xr2_i vdd ctapi vss rppd w=30u l=3u b=0 ; 26 ohm, low enough that the ss tank keeps its headroom at the top codes
xmdec_ctapi vss ctapi vss vss sg13_lv_nmos w=900u l=2u ng=180 as=172.5p ad=171p ps=979u pd=968.4u ; 27 pF
xr2_q vdd ctapq vss rppd w=30u l=3u b=0
xmdec_ctapq vss ctapq vss vss sg13_lv_nmos w=900u l=2u ng=180 as=172.5p ad=171p ps=979u pd=968.4u

* TAIL MIRROR
xmdiode itail itail vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 80 to 230 uA from the amplitude code
cw_itail itail vss 5f ; est. 30 um
* The bypass is closed until the band search ends, so the code and start-up settle in tens of ns. Once byp
* falls the filter holds the settled gate and cuts the reference noise above 40 kHz. Opening it with seq, as the
* cross pairs' tails turned off, pulled mt by 5 mV for microseconds.
xrmf itail mt vss rppd w=0.5u l=577u b=0 ; 300 kohm
xmbyp itail byp mt vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; filter bypass, 10 ns settling
xmcf vss mt vss vss sg13_lv_nmos w=270u l=2u ng=54 as=52.8p ad=51.3p ps=301.1u pd=290.5u ; 8 pF, gate sits above vth
cw_mt mt vss 20f ; est. 120 um

* I CORE
xmn_ip ip gip ti vss sg13_lv_nmos w=640u l=0.13u ng=320 as=122.2p ad=121.6p ps=766.2u pd=761.6u ; wide against the tail current, so the pulse stays short
xmn_in in gin ti vss sg13_lv_nmos w=640u l=0.13u ng=320 as=122.2p ad=121.6p ps=766.2u pd=761.6u
xcg_ip in gip cap_cmim w=80u l=80u ; gate drive, about 0.9 of the tank swing
xcg_in ip gin cap_cmim w=80u l=80u
xr1_ip vb2 gip vss rppd w=0.5u l=20u b=0 ; gate bias
xr1_in vb2 gin vss rppd w=0.5u l=20u b=0
xmt_i ti mt vss vss sg13_lv_nmos w=640u l=0.5u ng=320 as=122.2p ad=121.6p ps=766.2u pd=761.6u ; 40x, 3.2 to 9.2 mA, so ss finds its amplitude below code 15
xct_i ti vss cap_cmim w=80u l=80u ; tail capacitor, holds ti through the conduction pulse
cw_gip gip vss 15f ; est. 90 um
cw_gin gin vss 15f ; est. 90 um
cw_ti ti vss 15f ; est. 90 um

* Q CORE
xmn_qp qp gqp tq vss sg13_lv_nmos w=640u l=0.13u ng=320 as=122.2p ad=121.6p ps=766.2u pd=761.6u
xmn_qn qn gqn tq vss sg13_lv_nmos w=640u l=0.13u ng=320 as=122.2p ad=121.6p ps=766.2u pd=761.6u
xcg_qp qn gqp cap_cmim w=80u l=80u
xcg_qn qp gqn cap_cmim w=80u l=80u
xr1_qp vb3 gqp vss rppd w=0.5u l=20u b=0
xr1_qn vb3 gqn vss rppd w=0.5u l=20u b=0
xmt_q tq mt vss vss sg13_lv_nmos w=640u l=0.5u ng=320 as=122.2p ad=121.6p ps=766.2u pd=761.6u
xct_q tq vss cap_cmim w=80u l=80u
cw_gqp gqp vss 15f ; est. 90 um
cw_gqn gqn vss 15f ; est. 90 um
cw_tq tq vss 15f ; est. 90 um

* IN-PHASE COUPLING
* These carry the running coupling. Their gate-source peak is 1.41 times the single-ended
* amplitude, so they conduct only while the amplitude is regulated near 0.5 V.
xmc1 vdd ip qp vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmc2 vdd in qp vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmc3 vdd in qn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmc4 vdd ip qn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmc5 vdd qn ip vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmc6 vdd qp ip vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmc7 vdd qp in vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmc8 vdd qn in vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* SEQUENCE PAIRS
* A weak cross pair per core gives the Q core +I and the I core -Q while seq is high. The lag
* of the 4 kohm gate resistor makes the Q-leading mode unstable. With seq low the tail switch opens
* and the sources float, so the pair carries no current. The gates stay at the tail diode's level,
* because held at vss they put 1.5 to 1.8 V from drain to gate.
xrs_qp ip hqp vss rppd w=0.5u l=7.7u b=0 ; 4 kohm, lag sets the sequence
xrs_qn in hqn vss rppd w=0.5u l=7.7u b=0
xcs_qp hqp kqp cap_cmim w=12u l=12u
xcs_qn hqn kqn cap_cmim w=12u l=12u
xrk_qp kqp itail vss rppd w=0.5u l=40u b=0
xrk_qn kqn itail vss rppd w=0.5u l=40u b=0
xms_qp qn kqp sq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; sequence coupling
xms_qn qp kqn sq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmse_q sq seq uq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; tail switch
xmst_q uq mt vss vss sg13_lv_nmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; 8x
cw_hqp hqp vss 1f ; est. 5 um
cw_hqn hqn vss 1f ; est. 5 um
cw_kqp kqp vss 1f ; est. 5 um
cw_kqn kqn vss 1f ; est. 5 um
cw_sq sq vss 2f ; est. 10 um
cw_uq uq vss 2f ; est. 10 um
xrs_ip qp hip vss rppd w=0.5u l=7.7u b=0
xrs_in qn hin vss rppd w=0.5u l=7.7u b=0
xcs_ip hip kip cap_cmim w=12u l=12u
xcs_in hin kin cap_cmim w=12u l=12u
xrk_ip kip itail vss rppd w=0.5u l=40u b=0
xrk_in kin itail vss rppd w=0.5u l=40u b=0
xms_ip ip kip si vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xms_in in kin si vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmse_i si seq ui vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmst_i ui mt vss vss sg13_lv_nmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
cw_hip hip vss 1f ; est. 5 um
cw_hin hin vss 1f ; est. 5 um
cw_kip kip vss 1f ; est. 5 um
cw_kin kin vss 1f ; est. 5 um
cw_si si vss 2f ; est. 10 um
cw_ui ui vss 2f ; est. 10 um

* PEAK DETECTOR
* Followers from the AC-coupled I tank charge pk to the peak less one Vgs. The reference follower
* sits on a tap of the same string, so Vgs and vdd cancel and the trip is set by resistor ratios.
xrsa vdd rfg vss rppd w=0.5u l=38.5u b=0
xrsb rfg pdb vss rppd w=0.5u l=64.6u b=0
xrsc pdb vss vss rppd w=0.5u l=127.4u b=0
xcd_p ip gdp cap_cmim w=8.2u l=8.2u ; 100 fF
xcd_n in gdn cap_cmim w=8.2u l=8.2u
xrd_p pdb gdp vss rppd w=0.5u l=100u b=0
xrd_n pdb gdn vss rppd w=0.5u l=100u b=0
xmd_p vdd gdp pk vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmd_n vdd gdn pk vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xck pk vss cap_cmim w=14u l=14u ; 0.3 pF hold
xmbl pk itail vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleed, 2 to 6 uA
xmr vdd rfg ref vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; reference follower
xmrb ref itail vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_rfg rfg vss 2f ; est. 10 um
cw_pdb pdb vss 3f ; est. 20 um
cw_gdp gdp vss 1f ; est. 5 um
cw_gdn gdn vss 1f ; est. 5 um
cw_pk pk vss 2f ; est. 10 um
cw_ref ref vss 2f ; est. 10 um

* DETECTOR DUMMY
* The same AC-coupled followers on the Q tank, so that both cores see the same load.
xcd_qp qp gdqp cap_cmim w=8.2u l=8.2u
xcd_qn qn gdqn cap_cmim w=8.2u l=8.2u
xrd_qp pdb gdqp vss rppd w=0.5u l=100u b=0
xrd_qn pdb gdqn vss rppd w=0.5u l=100u b=0
xmd_qp vdd gdqp pkq vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmd_qn vdd gdqn pkq vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xckq pkq vss cap_cmim w=14u l=14u
xmblq pkq itail vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw_gdqp gdqp vss 1f ; est. 5 um
cw_gdqn gdqn vss 1f ; est. 5 um
cw_pkq pkq vss 2f ; est. 10 um

* AMPLITUDE COMPARATOR
xmcp co pk cs vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcn cn ref cs vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlc cn cn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlo co cn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmct cs itail vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xampinv amphi co vdd vss sg13g2_inv_1
cw_co co vss 1f ; est. 5 um
cw_cn cn vss 1f ; est. 5 um
cw_cs cs vss 1f ; est. 5 um
cw_amphi amphi vss 5f ; est. 30 um

* VARACTOR OFFSETS
* vo2 and vo3 sit on a divider that holds xmo's gate at vg, so both are fixed multiples of one gate-source drop. xmo
* runs in weak inversion, where that drop falls about 0.5 mV/K, so the taps fall about 2 mV/K and take capacitance
* off the two tap groups as the die warms. This offsets the fall in frequency with the amplitude held by the tail
* code. Across the corners the taps move four times as far as the varactors' threshold.
* The gates take their start-up charge from the taps, which sagged a 12 kohm string by 80 mV and tilted the
* tuning curve for 100 ns. Hence the low divider resistances and the 2.4 pF decaps.
xrt vdd vo2 vss rppd w=0.5u l=5.6u b=0 ; 85 to 200 uA from -40 to 125 C
xmo vo2 vg vss vss sg13_lv_nmos w=640u l=1u ng=320 as=122.2p ad=121.6p ps=766.2u pd=761.6u ; 0.13 uA/um, weak inversion for the slope
xro1 vo2 vo3 vss rppd w=0.5u l=8.87u b=0 ; 4.6 kohm, vo3 0.773 of vo2
xro2 vo3 vg vss rppd w=0.5u l=21.01u b=0 ; 10.8 kohm
xro3 vg vss vss rppd w=0.5u l=9.57u b=0 ; 5 kohm, vo2 4.09 times vg, vo3 settles in 8 ns
xcdec_vo2 vo2 vss cap_cmim w=40u l=40u
xcdec_vo3 vo3 vss cap_cmim w=40u l=40u
cw_vo2 vo2 vss 5f ; est. 30 um
cw_vo3 vo3 vss 5f ; est. 30 um
cw_vg vg vss 3f ; est. 20 um

* VARACTORS ip
* The gate bias resistors are 20 kohm. Through the coupling cap each one sits across the tank, so
* three of them load a node by 6.7 kohm (under 3 % of the tank loss) and add little noise current.
* Their noise voltage on the gates is about -123 dBc/Hz at 1 MHz by hand, and a gate resettles in
* 20 to 50 ns, well inside a band-search step. A lower value loads the tank, a higher one adds noise.
xcc1_ip ip v1ip cap_cmim w=35.7u l=35.7u ; five times the varactor
xmv1_ip vtune v1ip vtune vss sg13_lv_nmos w=92u l=0.3u ng=46 rfmode=1 as=18.08p ad=17.48p ps=114.08u pd=109.48u ; C-V step near vtune 0.8 V, tracks vdd as the window top does
xrv1_ip vdd v1ip vss rppd w=0.5u l=38u b=0 ; 20 kohm, 46 ns with its coupling cap
cw_v1ip v1ip vss 2f ; est. 10 um
xcc2_ip ip v2ip cap_cmim w=25.8u l=25.8u
xmv2_ip vtune v2ip vtune vss sg13_lv_nmos w=48u l=0.3u ng=24 rfmode=1 as=9.72p ad=9.12p ps=61.72u pd=57.12u ; near 0.43 V
xrv2_ip vo2 v2ip vss rppd w=0.5u l=38u b=0 ; 20 kohm, 24 ns
cw_v2ip v2ip vss 2f ; est. 10 um
xcc3_ip ip v3ip cap_cmim w=24.7u l=24.7u
xmv3_ip vtune v3ip vtune vss sg13_lv_nmos w=44u l=0.3u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u ; near 0.24 V
xrv3_ip vo3 v3ip vss rppd w=0.5u l=38u b=0 ; 20 kohm, 22 ns
cw_v3ip v3ip vss 2f ; est. 10 um

* VARACTORS in
xcc1_in in v1in cap_cmim w=35.7u l=35.7u
xmv1_in vtune v1in vtune vss sg13_lv_nmos w=92u l=0.3u ng=46 rfmode=1 as=18.08p ad=17.48p ps=114.08u pd=109.48u
xrv1_in vdd v1in vss rppd w=0.5u l=38u b=0 ; 20 kohm, 46 ns with its coupling cap
cw_v1in v1in vss 2f ; est. 10 um
xcc2_in in v2in cap_cmim w=25.8u l=25.8u
xmv2_in vtune v2in vtune vss sg13_lv_nmos w=48u l=0.3u ng=24 rfmode=1 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xrv2_in vo2 v2in vss rppd w=0.5u l=38u b=0 ; 20 kohm, 24 ns
cw_v2in v2in vss 2f ; est. 10 um
xcc3_in in v3in cap_cmim w=24.7u l=24.7u
xmv3_in vtune v3in vtune vss sg13_lv_nmos w=44u l=0.3u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u
xrv3_in vo3 v3in vss rppd w=0.5u l=38u b=0 ; 20 kohm, 22 ns
cw_v3in v3in vss 2f ; est. 10 um

* VARACTORS qp
xcc1_qp qp v1qp cap_cmim w=35.7u l=35.7u
xmv1_qp vtune v1qp vtune vss sg13_lv_nmos w=92u l=0.3u ng=46 rfmode=1 as=18.08p ad=17.48p ps=114.08u pd=109.48u
xrv1_qp vdd v1qp vss rppd w=0.5u l=38u b=0 ; 20 kohm, 46 ns with its coupling cap
cw_v1qp v1qp vss 2f ; est. 10 um
xcc2_qp qp v2qp cap_cmim w=25.8u l=25.8u
xmv2_qp vtune v2qp vtune vss sg13_lv_nmos w=48u l=0.3u ng=24 rfmode=1 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xrv2_qp vo2 v2qp vss rppd w=0.5u l=38u b=0 ; 20 kohm, 24 ns
cw_v2qp v2qp vss 2f ; est. 10 um
xcc3_qp qp v3qp cap_cmim w=24.7u l=24.7u
xmv3_qp vtune v3qp vtune vss sg13_lv_nmos w=44u l=0.3u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u
xrv3_qp vo3 v3qp vss rppd w=0.5u l=38u b=0 ; 20 kohm, 22 ns
cw_v3qp v3qp vss 2f ; est. 10 um

* VARACTORS qn
xcc1_qn qn v1qn cap_cmim w=35.7u l=35.7u
xmv1_qn vtune v1qn vtune vss sg13_lv_nmos w=92u l=0.3u ng=46 rfmode=1 as=18.08p ad=17.48p ps=114.08u pd=109.48u
xrv1_qn vdd v1qn vss rppd w=0.5u l=38u b=0 ; 20 kohm, 46 ns with its coupling cap
cw_v1qn v1qn vss 2f ; est. 10 um
xcc2_qn qn v2qn cap_cmim w=25.8u l=25.8u
xmv2_qn vtune v2qn vtune vss sg13_lv_nmos w=48u l=0.3u ng=24 rfmode=1 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xrv2_qn vo2 v2qn vss rppd w=0.5u l=38u b=0 ; 20 kohm, 24 ns
cw_v2qn v2qn vss 2f ; est. 10 um
xcc3_qn qn v3qn cap_cmim w=24.7u l=24.7u
xmv3_qn vtune v3qn vtune vss sg13_lv_nmos w=44u l=0.3u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u
xrv3_qn vo3 v3qn vss rppd w=0.5u l=38u b=0 ; 20 kohm, 22 ns
cw_v3qn v3qn vss 2f ; est. 10 um

* BAND CONTROL
* The inverters hold an off switch's nodes at half the supply, not at vdd, so with the tank's swing on them they
* stay about 1.1 V from the grounded gate and the bulk. At vdd they reached 1.6 to 1.7 V.
xrsw_a vdd vsw vss rppd w=0.5u l=100u b=0 ; 51 kohm, 12 uA
xrsw_b vsw vss vss rppd w=0.5u l=100u b=0
xcsw vsw vss cap_cmim w=20u l=20u ; 0.6 pF
cw_vsw vsw vss 5f ; est. 30 um
xminvn0 bandb0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvp0 bandb0 band0 vsw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_bandb0 bandb0 vss 5f ; est. 30 um
xminvn1 bandb1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvp1 bandb1 band1 vsw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_bandb1 bandb1 vss 5f ; est. 30 um
xminvn2 bandb2 band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvp2 bandb2 band2 vsw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_bandb2 bandb2 vss 5f ; est. 30 um

* BANK I
xcb0_ip ip x0i cap_cmim w=7.19u l=7.19u ; bit 0, 1x, 34 to 42 MHz steps
xcb0_in in y0i cap_cmim w=7.19u l=7.19u
xmsw0_i x0i band0 y0i vss sg13_lv_nmos w=11.6u l=0.13u ng=4 as=3.07p ad=2.2p ps=19.5u pd=13.1u ; switch Q above 30, scaled with cap
xrbx0_i bandb0 x0i vss rppd w=0.4u l=60u b=0 ; holds the off switch at vsw
xrby0_i bandb0 y0i vss rppd w=0.4u l=60u b=0
cw_x0i x0i vss 2f ; est. 10 um
cw_y0i y0i vss 2f ; est. 10 um
xcb1_ip ip x1i cap_cmim w=10.17u l=10.17u ; bit 1, 2x
xcb1_in in y1i cap_cmim w=10.17u l=10.17u
xmsw1_i x1i band1 y1i vss sg13_lv_nmos w=23.2u l=0.13u ng=8 as=5.28p ad=4.41p ps=32.6u pd=26.2u ; switch Q above 30, scaled with cap
xrbx1_i bandb1 x1i vss rppd w=0.4u l=60u b=0 ; holds the off switch at vsw
xrby1_i bandb1 y1i vss rppd w=0.4u l=60u b=0
cw_x1i x1i vss 2f ; est. 10 um
cw_y1i y1i vss 2f ; est. 10 um
xcb2_ip ip x2i cap_cmim w=14.23u l=14.23u ; bit 2, 4x net of node parasitics
xcb2_in in y2i cap_cmim w=14.23u l=14.23u
xmsw2_i x2i band2 y2i vss sg13_lv_nmos w=46.4u l=0.13u ng=16 as=9.69p ad=8.82p ps=58.9u pd=52.5u ; switch Q above 30, scaled with cap
xrbx2_i bandb2 x2i vss rppd w=0.4u l=60u b=0 ; holds the off switch at vsw
xrby2_i bandb2 y2i vss rppd w=0.4u l=60u b=0
cw_x2i x2i vss 2f ; est. 10 um
cw_y2i y2i vss 2f ; est. 10 um
xcfix_ip ip vss cap_cmim w=18.5u l=18.5u ; centres the span, 3.0 GHz
xcfix_in in vss cap_cmim w=18.5u l=18.5u

* BANK Q
xcb0_qp qp x0q cap_cmim w=7.19u l=7.19u ; bit 0, 1x, 34 to 42 MHz steps
xcb0_qn qn y0q cap_cmim w=7.19u l=7.19u
xmsw0_q x0q band0 y0q vss sg13_lv_nmos w=11.6u l=0.13u ng=4 as=3.07p ad=2.2p ps=19.5u pd=13.1u ; switch Q above 30, scaled with cap
xrbx0_q bandb0 x0q vss rppd w=0.4u l=60u b=0 ; holds the off switch at vsw
xrby0_q bandb0 y0q vss rppd w=0.4u l=60u b=0
cw_x0q x0q vss 2f ; est. 10 um
cw_y0q y0q vss 2f ; est. 10 um
xcb1_qp qp x1q cap_cmim w=10.17u l=10.17u ; bit 1, 2x
xcb1_qn qn y1q cap_cmim w=10.17u l=10.17u
xmsw1_q x1q band1 y1q vss sg13_lv_nmos w=23.2u l=0.13u ng=8 as=5.28p ad=4.41p ps=32.6u pd=26.2u ; switch Q above 30, scaled with cap
xrbx1_q bandb1 x1q vss rppd w=0.4u l=60u b=0 ; holds the off switch at vsw
xrby1_q bandb1 y1q vss rppd w=0.4u l=60u b=0
cw_x1q x1q vss 2f ; est. 10 um
cw_y1q y1q vss 2f ; est. 10 um
xcb2_qp qp x2q cap_cmim w=14.23u l=14.23u ; bit 2, 4x net of node parasitics
xcb2_qn qn y2q cap_cmim w=14.23u l=14.23u
xmsw2_q x2q band2 y2q vss sg13_lv_nmos w=46.4u l=0.13u ng=16 as=9.69p ad=8.82p ps=58.9u pd=52.5u ; switch Q above 30, scaled with cap
xrbx2_q bandb2 x2q vss rppd w=0.4u l=60u b=0 ; holds the off switch at vsw
xrby2_q bandb2 y2q vss rppd w=0.4u l=60u b=0
cw_x2q x2q vss 2f ; est. 10 um
cw_y2q y2q vss 2f ; est. 10 um
xcfix_qp qp vss cap_cmim w=18.5u l=18.5u ; centres the span, 3.0 GHz
xcfix_qn qn vss cap_cmim w=18.5u l=18.5u
.ends
