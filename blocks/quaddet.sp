.subckt quaddet i ib q qb vtune vlow vhigh clk chop sel en out seqok vdd vss

* CONTROL
* Comparator input selection: sel low compares the detector filters (chop swaps them), sel high compares
* vtune with vlow (chop low) or with vhigh (chop high). chop always inverts the output sense.
xien enb en vdd vss sg13g2_inv_1
xisel selb sel vdd vss sg13g2_inv_1
xichop chopb chop vdd vss sg13g2_inv_1
xdq0 dq0 sel chop vdd vss sg13g2_nor2_1
xdq1 dq1 sel chopb vdd vss sg13g2_nor2_1
xdlo dlo selb chop enb vdd vss sg13g2_nor3_1
xdhi dhi selb chopb enb vdd vss sg13g2_nor3_1
xidq0 dq0b dq0 vdd vss sg13g2_inv_1
xidq1 dq1b dq1 vdd vss sg13g2_inv_1
xidlo dlob dlo vdd vss sg13g2_inv_1
xidhi dhib dhi vdd vss sg13g2_inv_1
xclk clkg clk en vdd vss sg13g2_and2_1
cw_enb enb vss 5f ; est. 30 um
cw_selb selb vss 1f
cw_chopb chopb vss 1f
cw_dq0 dq0 vss 2f
cw_dq1 dq1 vss 2f
cw_dlo dlo vss 2f
cw_dhi dhi vss 2f
cw_dq0b dq0b vss 2f
cw_dq1b dq1b vss 2f
cw_dlob dlob vss 2f
cw_dhib dhib vss 2f
cw_clkg clkg vss 3f ; est. 20 um

* INPUT BUFFERS
* AC-coupled self-biased inverters. With en low the feedback opens and the gate is clamped to vss,
* so the tank sees 6 fF into a quiet node and no buffer draws current.
xcc_i i g_i cap_cmim w=2u l=2u ; 6 fF, sets the tank load and the gate swing
xmfn_i a_i en g_i vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; self-bias, about 50 kohm
xmfp_i a_i enb g_i vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; pmos half keeps the bias from rectifying
xmcl_i g_i enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; holds the gate at vss when off
xmn_i a_i g_i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u ; 2 fF of gate
xmp_i a_i g_i vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u ; inv_1 ratio, biases it at its threshold
xin_i n_i a_i vdd vss sg13g2_inv_1 ; extra gain stage, needed for 0.4 V at ss
xim_i m_i n_i vdd vss sg13g2_inv_1
xib_i b_i m_i vdd vss sg13g2_inv_2 ; full swing at 3 GHz, inv_1 alone is not
cw_g_i g_i vss 0.5f ; est. 3 um
cw_a_i a_i vss 0.5f
cw_n_i n_i vss 0.5f ; est. 3 um
cw_m_i m_i vss 0.5f
cw_b_i b_i vss 3f ; est. 18 um, flops included

xcc_ib ib g_ib cap_cmim w=2u l=2u
xmfn_ib a_ib en g_ib vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmfp_ib a_ib enb g_ib vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmcl_ib g_ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_ib a_ib g_ib vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp_ib a_ib g_ib vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
xin_ib n_ib a_ib vdd vss sg13g2_inv_1
xim_ib m_ib n_ib vdd vss sg13g2_inv_1
xib_ib b_ib m_ib vdd vss sg13g2_inv_2
cw_g_ib g_ib vss 0.5f
cw_a_ib a_ib vss 0.5f
cw_n_ib n_ib vss 0.5f
cw_m_ib m_ib vss 0.5f
cw_b_ib b_ib vss 3f

xcc_q q g_q cap_cmim w=2u l=2u
xmfn_q a_q en g_q vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmfp_q a_q enb g_q vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmcl_q g_q enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_q a_q g_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp_q a_q g_q vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
xin_q n_q a_q vdd vss sg13g2_inv_1
xim_q m_q n_q vdd vss sg13g2_inv_1
xib_q b_q m_q vdd vss sg13g2_inv_2
cw_g_q g_q vss 0.5f
cw_a_q a_q vss 0.5f
cw_n_q n_q vss 0.5f
cw_m_q m_q vss 0.5f
cw_b_q b_q vss 3f

xcc_qb qb g_qb cap_cmim w=2u l=2u
xmfn_qb a_qb en g_qb vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmfp_qb a_qb enb g_qb vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmcl_qb g_qb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_qb a_qb g_qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp_qb a_qb g_qb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
xin_qb n_qb a_qb vdd vss sg13g2_inv_1
xim_qb m_qb n_qb vdd vss sg13g2_inv_1
xib_qb b_qb m_qb vdd vss sg13g2_inv_2
cw_g_qb g_qb vss 0.5f
cw_a_qb a_qb vss 0.5f
cw_n_qb n_qb vss 0.5f
cw_m_qb m_qb vss 0.5f
cw_b_qb b_qb vss 3f

* PHASE DETECTORS
* Pass-gate XORs, since the standard XOR cell does not swing fully at 6 GHz. xa gives XOR(I,Q) with I as data
* and Q as select, xb gives XOR(Qb,I) with Q as data and I as select, so the data/select asymmetry cancels in
* fa - fb (2 vdd/180 per degree) and every buffer carries one data load and two gates.
xtan1 xa b_q b_ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Q high passes Ib
xtap1 xa b_qb b_ib vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtan2 xa b_qb b_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Q low passes I
xtap2 xa b_q b_i vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtbn1 xb b_i b_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; I high passes Q
xtbp1 xb b_ib b_q vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtbn2 xb b_ib b_qb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; I low passes Qb
xtbp2 xb b_i b_qb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_xa xa vss 1f
cw_xb xb vss 1f

* SEQUENCE CHECK
* Four TSPC flops in a ring, each clocked by one buffer and sampling the next, so every buffer carries one
* clock and one data load and the detector stays balanced. With I leading every flop samples high and its
* output sits low, which keeps the TSPC output dip (only on a high output) out of seqok.
xs1pd s1a b_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u ; stacked pull-up, sets the setup time, holds 40 degrees of error at ss
xs1pc s1x b_ib s1a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs1nd s1x b_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1pp s1y b_ib vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; precharge
xs1ne s1y s1x s1c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u ; evaluate
xs1nc s1c b_ib vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs1po s1o s1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u ; output stage
xs1no s1o b_ib s1e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1nf s1e s1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_s1a s1a vss 0.3f ; est. 2 um
cw_s1x s1x vss 0.5f ; est. 3 um
cw_s1y s1y vss 0.5f ; est. 3 um
cw_s1c s1c vss 0.3f ; est. 2 um
cw_s1e s1e vss 0.3f ; est. 2 um
cw_s1o s1o vss 1f ; est. 6 um

xs2pd s2a b_ib vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs2pc s2x b_qb s2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs2nd s2x b_ib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs2pp s2y b_qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs2ne s2y s2x s2c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs2nc s2c b_qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs2po s2o s2y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs2no s2o b_qb s2e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2nf s2e s2y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_s2a s2a vss 0.3f ; est. 2 um
cw_s2x s2x vss 0.5f ; est. 3 um
cw_s2y s2y vss 0.5f ; est. 3 um
cw_s2c s2c vss 0.3f ; est. 2 um
cw_s2e s2e vss 0.3f ; est. 2 um
cw_s2o s2o vss 1f ; est. 6 um

xs3pd s3a b_qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs3pc s3x b_i s3a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs3nd s3x b_qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs3pp s3y b_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs3ne s3y s3x s3c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs3nc s3c b_i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs3po s3o s3y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs3no s3o b_i s3e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3nf s3e s3y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_s3a s3a vss 0.3f ; est. 2 um
cw_s3x s3x vss 0.5f ; est. 3 um
cw_s3y s3y vss 0.5f ; est. 3 um
cw_s3c s3c vss 0.3f ; est. 2 um
cw_s3e s3e vss 0.3f ; est. 2 um
cw_s3o s3o vss 1f ; est. 6 um

xs4pd s4a b_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs4pc s4x b_q s4a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs4nd s4x b_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs4pp s4y b_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs4ne s4y s4x s4c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs4nc s4c b_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs4po s4o s4y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs4no s4o b_q s4e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4nf s4e s4y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_s4a s4a vss 0.3f ; est. 2 um
cw_s4x s4x vss 0.5f ; est. 3 um
cw_s4y s4y vss 0.5f ; est. 3 um
cw_s4c s4c vss 0.3f ; est. 2 um
cw_s4e s4e vss 0.3f ; est. 2 um
cw_s4o s4o vss 1f ; est. 6 um

xsall seqall s1o s2o s3o s4o vdd vss sg13g2_nor4_1
xseq seqok seqall en vdd vss sg13g2_and2_1 ; held low with en low, when the flops keep no state
cw_seqall seqall vss 0.5f ; est. 3 um
cw_seqok seqok vss 5f ; est. 30 um, to the logic edge

* FILTERS
xra1 xa fa1 vss rppd w=0.5u l=19u b=0 ; 10 kohm
xca1 fa1 vss cap_cmim w=18.2u l=18.2u ; 0.5 pF, 5 ns
xra2 fa1 fa vss rppd w=0.5u l=38.2u b=0 ; 20 kohm
xca2 fa vss cap_cmim w=12.9u l=12.9u ; 0.25 pF, 5 ns, 6 GHz ripple under 0.1 mV
xrb1 xb fb1 vss rppd w=0.5u l=19u b=0
xcb1 fb1 vss cap_cmim w=18.2u l=18.2u
xrb2 fb1 fb vss rppd w=0.5u l=38.2u b=0
xcb2 fb vss cap_cmim w=12.9u l=12.9u
cw_fa1 fa1 vss 3f ; est. 20 um
cw_fb1 fb1 vss 3f
cw_fa fa vss 3f
cw_fb fb vss 3f

* WINDOW LEVEL SHIFTERS
* vtune and its reference see only follower gates. pmos followers lift the vlow check to about 0.85 V and
* nmos followers drop the vhigh check to about 0.45 V, both inside the comparator's input range.
xmsl rl dlob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on for the vlow check
xrlt rl ut vss rppd w=0.5u l=76.7u b=0 ; 40 kohm, about 9 uA
xrll rl ul vss rppd w=0.5u l=76.7u b=0
xmft vss vtune ut ut sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; own well, no body effect
xmfl vss vlow ul ul sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsh rh dhi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on for the vhigh check
xrht dt rh vss rppd w=0.5u l=76.7u b=0 ; 40 kohm, about 11 uA
xrhh dh rh vss rppd w=0.5u l=76.7u b=0
xmgt vdd vtune dt vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgh vdd vhigh dh vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_rl rl vss 1f
cw_rh rh vss 1f
cw_ut ut vss 2f
cw_ul ul vss 2f
cw_dt dt vss 2f
cw_dh dh vss 2f

* INPUT MULTIPLEXER
xtpn0 fa dq0 cp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpp0 fa dq0b cp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpn1 fb dq1 cp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpp1 fb dq1b cp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpn2 ut dlo cp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpp2 ut dlob cp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpn3 dh dhi cp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpp3 dh dhib cp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmn0 fb dq0 cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmp0 fb dq0b cm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmn1 fa dq1 cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmp1 fa dq1b cm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmn2 ul dlo cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmp2 ul dlob cm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmn3 dt dhi cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtmp3 dt dhib cm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_cp cp vss 3f ; est. 20 um
cw_cm cm vss 3f

* COMPARATOR
* StrongARM latch, evaluating while clk is high. op falls when cp is below cm.
xmt tail clkg vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.4p ad=0.4p ps=4.7u pd=4.7u
xm1 dm cp tail vss sg13_lv_nmos w=4u l=0.26u ng=4 as=0.7p ad=0.7p ps=6.7u pd=6.7u ; input pair, 0.45 to 0.85 V
xm2 dp cm tail vss sg13_lv_nmos w=4u l=0.26u ng=4 as=0.7p ad=0.7p ps=6.7u pd=6.7u
xm3 om op dm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 op om dp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 om op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 op om vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1 om clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xr2 op clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3 dm clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4 dp clkg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_tail tail vss 1f
cw_dm dm vss 1f
cw_dp dp vss 1f
cw_om om vss 1f
cw_op op vss 1f

* SR LATCH AND OUTPUT
xsr1 dec om decb vdd vss sg13g2_nand2_1
xsr2 decb op dec vdd vss sg13g2_nand2_1
xout out dec chop vdd vss sg13g2_xor2_1
cw_dec dec vss 1f
cw_decb decb vss 1f
.ends quaddet
