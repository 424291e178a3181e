* The multi-modulus divider with its cells, included by decks and never listed as a cell.
.subckt mmd ckp ckn p0 p1 p2 p3 out ibias vdd vss

* PRESCALER CELL
xc1 ckp ckn mod2 p0 q1p q1n ibias vdd vss div23_cml
xcc q1n q1p ck2 vdd vss cml2cmos
cw_q1p q1p vss 3f ; est. 20 um
cw_q1n q1n vss 3f ; est. 20 um
cw_ck2 ck2 vss 3f ; est. 20 um
cw_mod2 mod2 vss 3f ; est. 20 um

* TSPC CELLS
* The last cell has its modin tied high, so it starts the end-of-cycle chain.
xt2 ck2 mod3 p1 ck3 mod2 vdd vss div23_tspc
xt3 ck3 mod4 p2 ck4 mod3 vdd vss div23_tspc
xt4 ck4 vdd p3 fo4 mod4 vdd vss div23_tspc
cw_ck3 ck3 vss 2f ; est. 10 um
cw_ck4 ck4 vss 2f ; est. 10 um
cw_mod3 mod3 vss 2f ; est. 10 um
cw_mod4 mod4 vss 2f ; est. 10 um
cw_fo4 fo4 vss 1f ; est. 5 um

* OUTPUT BUFFER
xn1 ob fo4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fanout 3
xp1 ob fo4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fanout 3
xn2 out ob vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; 15 fF in about 30 ps
xp2 out ob vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.53p ad=1.02p ps=11.04u pd=7.36u ; 15 fF in about 30 ps
cw_ob ob vss 1f ; est. 5 um
.ends
