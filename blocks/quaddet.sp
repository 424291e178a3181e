.subckt quaddet i ib q qb vtune vlow vhigh clk chop sel en out vdd vss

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
* so the tank sees 3 fF into a quiet node and no buffer draws current.
xcc_i i g_i cap_cmim w=1.4u l=1.4u ; 3 fF, sets the tank load
xmfn_i a_i en g_i vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; self-bias, about 50 kohm
xmfp_i a_i enb g_i vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; pmos half keeps the bias from rectifying
xmcl_i g_i enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; holds the gate at vss when off
xmn_i a_i g_i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u ; 2 fF of gate
xmp_i a_i g_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xim_i m_i a_i vdd vss sg13g2_inv_1
xib_i b_i m_i vdd vss sg13g2_inv_2 ; full swing at 3 GHz, inv_1 alone is not
cw_g_i g_i vss 0.5f ; est. 3 um
cw_a_i a_i vss 0.5f
cw_m_i m_i vss 0.5f
cw_b_i b_i vss 2f ; est. 12 um

xcc_ib ib g_ib cap_cmim w=1.4u l=1.4u
xmfn_ib a_ib en g_ib vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmfp_ib a_ib enb g_ib vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmcl_ib g_ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_ib a_ib g_ib vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp_ib a_ib g_ib vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xim_ib m_ib a_ib vdd vss sg13g2_inv_1
xib_ib b_ib m_ib vdd vss sg13g2_inv_2
cw_g_ib g_ib vss 0.5f
cw_a_ib a_ib vss 0.5f
cw_m_ib m_ib vss 0.5f
cw_b_ib b_ib vss 2f

xcc_q q g_q cap_cmim w=1.4u l=1.4u
xmfn_q a_q en g_q vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmfp_q a_q enb g_q vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmcl_q g_q enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_q a_q g_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp_q a_q g_q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xim_q m_q a_q vdd vss sg13g2_inv_1
xib_q b_q m_q vdd vss sg13g2_inv_2
cw_g_q g_q vss 0.5f
cw_a_q a_q vss 0.5f
cw_m_q m_q vss 0.5f
cw_b_q b_q vss 2f

xcc_qb qb g_qb cap_cmim w=1.4u l=1.4u
xmfn_qb a_qb en g_qb vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmfp_qb a_qb enb g_qb vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmcl_qb g_qb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn_qb a_qb g_qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp_qb a_qb g_qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xim_qb m_qb a_qb vdd vss sg13g2_inv_1
xib_qb b_qb m_qb vdd vss sg13g2_inv_2
cw_g_qb g_qb vss 0.5f
cw_a_qb a_qb vss 0.5f
cw_m_qb m_qb vss 0.5f
cw_b_qb b_qb vss 2f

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
