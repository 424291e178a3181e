* Two class-C cores with in-phase coupling after An In-Phase-Coupled Class-C Quadrature VCO
* with Tunable Phase Error (section II). Band code 0 is the highest frequency.
.subckt qvco_core ip in qp qn lip lin lqp lqn ctap vtune band0 band1 band2 vb2 vb3 itail vdd vss

* COIL STRAPS
* Wide top-metal straps from the coil pins to the tank nodes, estimated, so plain resistors.
rstrap_ip lip ip 0.25 ; est. 30 um of top metal
rstrap_in lin in 0.25 ; est. 30 um of top metal
rstrap_qp lqp qp 0.25 ; est. 30 um of top metal
rstrap_qn lqn qn 0.25 ; est. 30 um of top metal

* TANK SUPPLY
xr2 vdd ctap vss rppd w=36u l=5u b=0 ; tank about 0.25 V below vdd
xmdec_ctap vss ctap vss vss sg13_lv_nmos w=1800u l=2u ng=360 as=344p ad=342p ps=1.95e+03u pd=1.94e+03u ; centre-tap decoupling, 55 pF

* TAIL MIRROR
xmdiode itail itail vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 100 uA reference
cw_itail itail vss 5f ; est. 30 um

* I CORE
xmn_ip ip gip ti vss sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190u ; class-C pair, starts from rest at vb 0.65 V
xmn_in in gin ti vss sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190u
xcg_ip in gip cap_cmim w=40u l=40u ; gate drive, 8x cgs
xcg_in ip gin cap_cmim w=40u l=40u
xr1_ip vb2 gip vss rppd w=0.5u l=20u b=0 ; gate bias
xr1_in vb2 gin vss rppd w=0.5u l=20u b=0
xrm_i itail mi vss rppd w=0.5u l=40u b=0 ; mirror filter
xcm_i mi vss cap_cmim w=20u l=20u
cw_mi mi vss 2f ; est. 10 um
xmt_i ti mi vss vss sg13_lv_nmos w=112u l=0.3u ng=56 as=21.9p ad=21.3p ps=138u pd=133u ; 28x mirror, 2.8 mA
xct_i ti vss cap_cmim w=50u l=50u ; tail capacitor
cw_gip gip vss 3f ; est. 20 um
cw_gin gin vss 3f ; est. 20 um
cw_ti ti vss 5f ; est. 30 um

* Q CORE
xmn_qp qp gqp tq vss sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190u ; class-C pair, starts from rest at vb 0.65 V
xmn_qn qn gqn tq vss sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190u
xcg_qp qn gqp cap_cmim w=40u l=40u ; gate drive, 8x cgs
xcg_qn qp gqn cap_cmim w=40u l=40u
xr1_qp vb3 gqp vss rppd w=0.5u l=20u b=0 ; gate bias
xr1_qn vb3 gqn vss rppd w=0.5u l=20u b=0
xrm_q itail mq vss rppd w=0.5u l=40u b=0 ; mirror filter
xcm_q mq vss cap_cmim w=20u l=20u
cw_mq mq vss 2f ; est. 10 um
xmt_q tq mq vss vss sg13_lv_nmos w=112u l=0.3u ng=56 as=21.9p ad=21.3p ps=138u pd=133u ; 28x mirror, 2.8 mA
xct_q tq vss cap_cmim w=50u l=50u ; tail capacitor
cw_gqp gqp vss 3f ; est. 20 um
cw_gqn gqn vss 3f ; est. 20 um
cw_tq tq vss 5f ; est. 30 um

* IN-PHASE COUPLING
xmc1 vdd ip qp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V
xmc2 vdd in qp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V
xmc3 vdd in qn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V
xmc4 vdd ip qn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V
xmc5 vdd qn ip vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V
xmc6 vdd qp ip vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V
xmc7 vdd qp in vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V
xmc8 vdd qn in vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in-phase coupling, off below 0.5 V

* SEQUENCE PAIRS
* The in-phase coupling alone lets the shared centre tap lock the cores in phase, so a weak
* cross pair per core holds quadrature. Its gate lag makes the Q-leading mode unstable.
xrs_qp ip hqp vss rppd w=0.5u l=3u b=0 ; lag sets the sequence
xrs_qn in hqn vss rppd w=0.5u l=3u b=0
cw_hqp hqp vss 1f ; est. 5 um
cw_hqn hqn vss 1f ; est. 5 um
xms_qp qn hqp sq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; sequence coupling
xms_qn qp hqn sq vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmst_q sq mq vss vss sg13_lv_nmos w=32u l=0.3u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u ; 8x mirror, 0.8 mA
cw_sq sq vss 2f ; est. 10 um
xrs_ip qp hip vss rppd w=0.5u l=3u b=0 ; lag sets the sequence
xrs_in qn hin vss rppd w=0.5u l=3u b=0
cw_hip hip vss 1f ; est. 5 um
cw_hin hin vss 1f ; est. 5 um
xms_ip ip hip si vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; sequence coupling
xms_in in hin si vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xmst_i si mi vss vss sg13_lv_nmos w=32u l=0.3u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u ; 8x mirror, 0.8 mA
cw_si si vss 2f ; est. 10 um

* VARACTOR OFFSETS
xra vdd vo2 vss rppd w=0.5u l=20u b=0 ; taps at 0.96 and 0.72 V
xrb vo2 vo3 vss rppd w=0.5u l=20u b=0
xrc vo3 vss vss rppd w=0.5u l=60u b=0
xcdec_vo2 vo2 vss cap_cmim w=20u l=20u
xcdec_vo3 vo3 vss cap_cmim w=20u l=20u
cw_vo2 vo2 vss 5f ; est. 30 um
cw_vo3 vo3 vss 5f ; est. 30 um

* VARACTORS ip
xcc1_ip ip v1ip cap_cmim w=23u l=23u ; coupling
xmv1_ip vtune v1ip vtune vss sg13_lv_nmos w=40u l=0.3u ng=20 rfmode=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; centred near 0.75 V
xrv1_ip vdd v1ip vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v1ip v1ip vss 2f ; est. 10 um
xcc2_ip ip v2ip cap_cmim w=21u l=21u ; coupling
xmv2_ip vtune v2ip vtune vss sg13_lv_nmos w=32u l=0.3u ng=16 rfmode=1 as=6.68p ad=6.08p ps=42.7u pd=38.1u ; centred near 0.55 V
xrv2_ip vo2 v2ip vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v2ip v2ip vss 2f ; est. 10 um
xcc3_ip ip v3ip cap_cmim w=20u l=20u ; coupling
xmv3_ip vtune v3ip vtune vss sg13_lv_nmos w=28u l=0.3u ng=14 rfmode=1 as=5.92p ad=5.32p ps=37.9u pd=33.3u ; centred near 0.4 V
xrv3_ip vo3 v3ip vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v3ip v3ip vss 2f ; est. 10 um

* VARACTORS in
xcc1_in in v1in cap_cmim w=23u l=23u ; coupling
xmv1_in vtune v1in vtune vss sg13_lv_nmos w=40u l=0.3u ng=20 rfmode=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; centred near 0.75 V
xrv1_in vdd v1in vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v1in v1in vss 2f ; est. 10 um
xcc2_in in v2in cap_cmim w=21u l=21u ; coupling
xmv2_in vtune v2in vtune vss sg13_lv_nmos w=32u l=0.3u ng=16 rfmode=1 as=6.68p ad=6.08p ps=42.7u pd=38.1u ; centred near 0.55 V
xrv2_in vo2 v2in vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v2in v2in vss 2f ; est. 10 um
xcc3_in in v3in cap_cmim w=20u l=20u ; coupling
xmv3_in vtune v3in vtune vss sg13_lv_nmos w=28u l=0.3u ng=14 rfmode=1 as=5.92p ad=5.32p ps=37.9u pd=33.3u ; centred near 0.4 V
xrv3_in vo3 v3in vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v3in v3in vss 2f ; est. 10 um

* VARACTORS qp
xcc1_qp qp v1qp cap_cmim w=23u l=23u ; coupling
xmv1_qp vtune v1qp vtune vss sg13_lv_nmos w=40u l=0.3u ng=20 rfmode=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; centred near 0.75 V
xrv1_qp vdd v1qp vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v1qp v1qp vss 2f ; est. 10 um
xcc2_qp qp v2qp cap_cmim w=21u l=21u ; coupling
xmv2_qp vtune v2qp vtune vss sg13_lv_nmos w=32u l=0.3u ng=16 rfmode=1 as=6.68p ad=6.08p ps=42.7u pd=38.1u ; centred near 0.55 V
xrv2_qp vo2 v2qp vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v2qp v2qp vss 2f ; est. 10 um
xcc3_qp qp v3qp cap_cmim w=20u l=20u ; coupling
xmv3_qp vtune v3qp vtune vss sg13_lv_nmos w=28u l=0.3u ng=14 rfmode=1 as=5.92p ad=5.32p ps=37.9u pd=33.3u ; centred near 0.4 V
xrv3_qp vo3 v3qp vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v3qp v3qp vss 2f ; est. 10 um

* VARACTORS qn
xcc1_qn qn v1qn cap_cmim w=23u l=23u ; coupling
xmv1_qn vtune v1qn vtune vss sg13_lv_nmos w=40u l=0.3u ng=20 rfmode=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; centred near 0.75 V
xrv1_qn vdd v1qn vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v1qn v1qn vss 2f ; est. 10 um
xcc2_qn qn v2qn cap_cmim w=21u l=21u ; coupling
xmv2_qn vtune v2qn vtune vss sg13_lv_nmos w=32u l=0.3u ng=16 rfmode=1 as=6.68p ad=6.08p ps=42.7u pd=38.1u ; centred near 0.55 V
xrv2_qn vo2 v2qn vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v2qn v2qn vss 2f ; est. 10 um
xcc3_qn qn v3qn cap_cmim w=20u l=20u ; coupling
xmv3_qn vtune v3qn vtune vss sg13_lv_nmos w=28u l=0.3u ng=14 rfmode=1 as=5.92p ad=5.32p ps=37.9u pd=33.3u ; centred near 0.4 V
xrv3_qn vo3 v3qn vss rppd w=0.5u l=60u b=0 ; bias, 15 ns
cw_v3qn v3qn vss 2f ; est. 10 um

* BAND CONTROL
xminvn0 bandb0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvp0 bandb0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_bandb0 bandb0 vss 5f ; est. 30 um
xminvn1 bandb1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvp1 bandb1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_bandb1 bandb1 vss 5f ; est. 30 um
xminvn2 bandb2 band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvp2 bandb2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_bandb2 bandb2 vss 5f ; est. 30 um

* BANK I
xcb0_ip ip x0i cap_cmim w=7.19u l=7.19u ; bit 0, 1x, 34 to 42 MHz steps
xcb0_in in y0i cap_cmim w=7.19u l=7.19u
xmsw0_i x0i band0 y0i vss sg13_lv_nmos w=11.6u l=0.13u ng=4 as=3.07p ad=2.2p ps=19.5u pd=13.1u ; switch Q above 30, scaled with cap
xrbx0_i bandb0 x0i vss rppd w=0.4u l=60u b=0 ; holds the off switch at vdd
xrby0_i bandb0 y0i vss rppd w=0.4u l=60u b=0
cw_x0i x0i vss 2f ; est. 10 um
cw_y0i y0i vss 2f ; est. 10 um
xcb1_ip ip x1i cap_cmim w=10.17u l=10.17u ; bit 1, 2x
xcb1_in in y1i cap_cmim w=10.17u l=10.17u
xmsw1_i x1i band1 y1i vss sg13_lv_nmos w=23.2u l=0.13u ng=8 as=5.28p ad=4.41p ps=32.6u pd=26.2u ; switch Q above 30, scaled with cap
xrbx1_i bandb1 x1i vss rppd w=0.4u l=60u b=0 ; holds the off switch at vdd
xrby1_i bandb1 y1i vss rppd w=0.4u l=60u b=0
cw_x1i x1i vss 2f ; est. 10 um
cw_y1i y1i vss 2f ; est. 10 um
xcb2_ip ip x2i cap_cmim w=14.23u l=14.23u ; bit 2, 4x net of node parasitics
xcb2_in in y2i cap_cmim w=14.23u l=14.23u
xmsw2_i x2i band2 y2i vss sg13_lv_nmos w=46.4u l=0.13u ng=16 as=9.69p ad=8.82p ps=58.9u pd=52.5u ; switch Q above 30, scaled with cap
xrbx2_i bandb2 x2i vss rppd w=0.4u l=60u b=0 ; holds the off switch at vdd
xrby2_i bandb2 y2i vss rppd w=0.4u l=60u b=0
cw_x2i x2i vss 2f ; est. 10 um
cw_y2i y2i vss 2f ; est. 10 um
xcfix_ip ip vss cap_cmim w=35.35u l=35.35u ; centres the span, 3.0 GHz
xcfix_in in vss cap_cmim w=35.35u l=35.35u

* BANK Q
xcb0_qp qp x0q cap_cmim w=7.19u l=7.19u ; bit 0, 1x, 34 to 42 MHz steps
xcb0_qn qn y0q cap_cmim w=7.19u l=7.19u
xmsw0_q x0q band0 y0q vss sg13_lv_nmos w=11.6u l=0.13u ng=4 as=3.07p ad=2.2p ps=19.5u pd=13.1u ; switch Q above 30, scaled with cap
xrbx0_q bandb0 x0q vss rppd w=0.4u l=60u b=0 ; holds the off switch at vdd
xrby0_q bandb0 y0q vss rppd w=0.4u l=60u b=0
cw_x0q x0q vss 2f ; est. 10 um
cw_y0q y0q vss 2f ; est. 10 um
xcb1_qp qp x1q cap_cmim w=10.17u l=10.17u ; bit 1, 2x
xcb1_qn qn y1q cap_cmim w=10.17u l=10.17u
xmsw1_q x1q band1 y1q vss sg13_lv_nmos w=23.2u l=0.13u ng=8 as=5.28p ad=4.41p ps=32.6u pd=26.2u ; switch Q above 30, scaled with cap
xrbx1_q bandb1 x1q vss rppd w=0.4u l=60u b=0 ; holds the off switch at vdd
xrby1_q bandb1 y1q vss rppd w=0.4u l=60u b=0
cw_x1q x1q vss 2f ; est. 10 um
cw_y1q y1q vss 2f ; est. 10 um
xcb2_qp qp x2q cap_cmim w=14.23u l=14.23u ; bit 2, 4x net of node parasitics
xcb2_qn qn y2q cap_cmim w=14.23u l=14.23u
xmsw2_q x2q band2 y2q vss sg13_lv_nmos w=46.4u l=0.13u ng=16 as=9.69p ad=8.82p ps=58.9u pd=52.5u ; switch Q above 30, scaled with cap
xrbx2_q bandb2 x2q vss rppd w=0.4u l=60u b=0 ; holds the off switch at vdd
xrby2_q bandb2 y2q vss rppd w=0.4u l=60u b=0
cw_x2q x2q vss 2f ; est. 10 um
cw_y2q y2q vss 2f ; est. 10 um
xcfix_qp qp vss cap_cmim w=35.35u l=35.35u ; centres the span, 3.0 GHz
xcfix_qn qn vss cap_cmim w=35.35u l=35.35u
.ends
