.subckt div23_tspc ck modin p fo modout vdd vss

* FF1, D1 = NOR(Q1, Q2)
xp1a a1 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
xp1b a1 q2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
xp1c x1 ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clocked pull-up
xn1a x1 q1b b1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND stack
xn1b b1 q2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND stack
xp1d y1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xn1c y1 x1 c1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate
xn1d c1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate
xp1e q1b y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; output stage
xn1e q1b ck d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stage
xn1f d1 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stage
cw_a1 a1 vss 0.5f ; est. 3 um
cw_x1 x1 vss 1f ; est. 5 um
cw_b1 b1 vss 0.5f ; est. 2 um
cw_y1 y1 vss 1f ; est. 5 um
cw_c1 c1 vss 0.5f ; est. 2 um
cw_d1 d1 vss 0.5f ; est. 2 um
cw_q1b q1b vss 1f ; est. 8 um

* FF2, D2 = Q1 AND modin AND p
xp2a a2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
xp2b a2 modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
xp2c a2 p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
xp2d x2 ck a2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clocked pull-up
xn2a x2 q1 b2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NAND stack, fast input on top
xn2b b2 modin e2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NAND stack
xn2c e2 p vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NAND stack
xp2e y2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xn2d y2 x2 c2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate
xn2e c2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate
xp2f q2b y2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; output stage
xn2f q2b ck d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stage
xn2g d2 y2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output stage
cw_a2 a2 vss 0.5f ; est. 3 um
cw_x2 x2 vss 1f ; est. 5 um
cw_b2 b2 vss 0.5f ; est. 2 um
cw_e2 e2 vss 0.5f ; est. 2 um
cw_y2 y2 vss 1f ; est. 5 um
cw_c2 c2 vss 0.5f ; est. 2 um
cw_d2 d2 vss 0.5f ; est. 2 um
cw_q2b q2b vss 1f ; est. 5 um

* OUTPUTS
* fo rises when Q1 falls, which is the edge on which every cell samples its
* swallow enable.
xn3 q1 q1b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; light load on q1b
xp3 q1 q1b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; light load on q1b
xn4 fo q1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the next cell clock
xp4 fo q1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; drives the next cell clock
xn5 mb q1 f5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; modout NAND
xn6 f5 modin vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; modout NAND
xp5 mb q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; modout NAND
xp6 mb modin vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; modout NAND
xn7 modout mb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; modout driver
xp7 modout mb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; modout driver
cw_q1 q1 vss 1f ; est. 8 um
cw_mb mb vss 0.5f ; est. 3 um
cw_f5 f5 vss 0.5f ; est. 2 um
.ends
