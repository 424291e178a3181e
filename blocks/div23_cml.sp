.subckt div23_cml ckp ckn modin p op on ibias vdd vss

* BIAS
* The clock transistors are the latch tails. Their gates sit at the ibias diode
* voltage through rppd resistors, and the clock is AC-coupled on top of it.
* The latch swing follows the clock's peak drive on the tails more than ibias, so
* the loads are 2.9 kohm. With 2.4 kohm and the tails at 0.75 of ibias the swallow
* failed at ss and -40 C with bcs passives.
xmd ibias ibias vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; 130 uA, a copy of each clock tail
xcd ibias vss cap_cmim w=10u l=10u ; 150 fF, keeps clock ripple off the mirror
xcgp ckp gp cap_cmim w=6u l=6u ; 54 fF, passes 0.8 of the swing
xcgn ckn gn cap_cmim w=6u l=6u ; 54 fF, passes 0.8 of the swing
xrgp ibias gp vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 60 MHz
xrgn ibias gn vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 60 MHz
cw_ibias ibias vss 5f ; est. 30 um
cw_gp gp vss 4f ; est. 25 um
cw_gn gn vss 4f ; est. 25 um

* LOGIC THRESHOLD
* The single-ended logic inputs are compared with the common mode of the Q1
* outputs op and on, which sits half a swing below vdd.
xrvp op vref vss rppd w=0.5u l=20u b=3 ; 42 kohm, light load on Q1
xrvn on vref vss rppd w=0.5u l=20u b=3 ; 42 kohm, light load on Q1
xcv vref vss cap_cmim w=8u l=8u ; 96 fF, 2 ns ripple filter
cw_vref vref vss 2f ; est. 10 um

* SWALLOW ENABLE
xna1 mcb modin na1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slow path, small
xna2 na1 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slow path, small
xpa1 mcb modin vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slow path, small
xpa2 mcb p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slow path, small
cw_mcb mcb vss 2f ; est. 10 um
cw_na1 na1 vss 0.5f ; est. 2 um

* SWALLOW ENABLE LATCH, transparent while ckn is high
* mcb arrives from the TSPC chain at any phase of the input clock, and an edge inside master 2's transparent
* phase left a runt on Q1 at ss, 125 C. The latch lets mcb change only while master 2 holds.
xrlp vdd mlp vss rppd w=1u l=11u ; 2.9 kohm
xrln vdd mln vss rppd w=1u l=11u ; 2.9 kohm
xtl tl gn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; track tail, idles at ibias
xhl hl gp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; hold tail, idles at ibias
xdl mln mcb tl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; CMOS level against vref
xrfl mlp vref tl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; threshold side
xxpl mlp mln hl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xxnl mln mlp hl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
cw_mlp mlp vss 2f ; est. 10 um
cw_mln mln vss 2f ; est. 10 um
cw_tl tl vss 1f ; est. 5 um
cw_hl hl vss 1f ; est. 5 um

* MASTER 1, D1 = NOR(Q1, Q2), transparent while ckp is high
xrm1p vdd m1p vss rppd w=1u l=11u ; 2.9 kohm
xrm1n vdd m1n vss rppd w=1u l=11u ; 2.9 kohm
xtm1 tm1 gp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; track tail, idles at ibias
xhm1 hm1 gn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; hold tail, idles at ibias
xam1 m1p op tm1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR input
xbm1 m1p q2p tm1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR input
xrfm1 m1n vref tm1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; threshold side
xxpm1 m1p m1n hm1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xxnm1 m1n m1p hm1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
cw_m1p m1p vss 2f ; est. 10 um
cw_m1n m1n vss 2f ; est. 10 um
cw_tm1 tm1 vss 1f ; est. 5 um
cw_hm1 hm1 vss 1f ; est. 5 um

* SLAVE 1, Q1 on op and on, transparent while ckn is high
xrs1p vdd op vss rppd w=1u l=11u ; 2.9 kohm
xrs1n vdd on vss rppd w=1u l=11u ; 2.9 kohm
xts1 ts1 gn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; track tail, idles at ibias
xhs1 hs1 gp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; hold tail, idles at ibias
xdps1 on m1p ts1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; data pair
xdns1 op m1n ts1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; data pair
xxps1 op on hs1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xxns1 on op hs1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
cw_op op vss 3f ; est. 20 um
cw_on on vss 3f ; est. 20 um
cw_ts1 ts1 vss 1f ; est. 5 um
cw_hs1 hs1 vss 1f ; est. 5 um

* MASTER 2, D2 = Q1 AND NOT mcb (latched), transparent while ckp is high
xrm2p vdd m2p vss rppd w=1u l=11u ; 2.9 kohm
xrm2n vdd m2n vss rppd w=1u l=11u ; 2.9 kohm
xtm2 tm2 gp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; track tail, idles at ibias
xhm2 hm2 gn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; hold tail, idles at ibias
xam2 m2p on tm2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; OR input, Q1 low
xbm2 m2p mlp tm2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; OR input, latched mcb
xrfm2 m2n vref tm2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; threshold side
xxpm2 m2p m2n hm2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xxnm2 m2n m2p hm2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
cw_m2p m2p vss 2f ; est. 10 um
cw_m2n m2n vss 2f ; est. 10 um
cw_tm2 tm2 vss 1f ; est. 5 um
cw_hm2 hm2 vss 1f ; est. 5 um

* SLAVE 2, transparent while ckn is high
xrs2p vdd q2p vss rppd w=1u l=11u ; 2.9 kohm
xrs2n vdd q2n vss rppd w=1u l=11u ; 2.9 kohm
xts2 ts2 gn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; track tail, idles at ibias
xhs2 hs2 gp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; hold tail, idles at ibias
xdps2 q2n m2p ts2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; data pair
xdns2 q2p m2n ts2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; data pair
xxps2 q2p q2n hs2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xxns2 q2n q2p hs2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
cw_q2p q2p vss 2f ; est. 10 um
cw_q2n q2n vss 2f ; est. 10 um
cw_ts2 ts2 vss 1f ; est. 5 um
cw_hs2 hs2 vss 1f ; est. 5 um

.ends
