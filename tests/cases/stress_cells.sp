* A core, an oscillator and a top shaped like qvco_core, qvco and synth_load, for the terminal voltage tests.
.subckt case_core ip in qp qn ctap vtune band0 vb2 seq amphi vdd vss

* CORE
xmn_ip ip gip ti vss sg13_lv_nmos w=64u l=0.13u ng=32
xmn_in in gin ti vss sg13_lv_nmos w=64u l=0.13u ng=32
xmn_qp qp gqp tq vss sg13_lv_nmos w=64u l=0.13u ng=32
xmn_qn qn gqn tq vss sg13_lv_nmos w=64u l=0.13u ng=32 ; a comment
xr1_ip vb2 gip vss rppd w=0.5u l=20u b=0
xr1_in vb2 gin vss rppd w=0.5u l=20u b=0
xr1_qp vb2 gqp vss rppd w=0.5u l=20u b=0
xr1_qn vb2 gqn vss rppd w=0.5u l=20u b=0
xmt_i ti mt vss vss sg13_lv_nmos w=64u l=0.5u ng=32
xmt_q tq mt vss vss sg13_lv_nmos w=64u l=0.5u ng=32
cw_mt mt vss 20f

* COUPLING
xmc1 vdd ip qp vss sg13_lv_nmos w=16u l=0.13u ng=8
xmc2 vdd in qp vss sg13_lv_nmos w=16u l=0.13u ng=8
xmc3 vdd in qn vss sg13_lv_nmos w=16u l=0.13u ng=8
xmc4 vdd ip qn vss sg13_lv_nmos w=16u l=0.13u ng=8
xmc5 vdd qn ip vss sg13_lv_nmos w=16u l=0.13u ng=8
xmc6 vdd qp ip vss sg13_lv_nmos w=16u l=0.13u ng=8
xmc7 vdd qp in vss sg13_lv_nmos w=16u l=0.13u ng=8
xmc8 vdd qn in vss sg13_lv_nmos
+ w=16u l=0.13u ng=8

* OTHERS
xmsw0 x0 band0 y0 vss sg13_lv_nmos w=11.6u l=0.13u ng=4
xcb0_ip ip x0 cap_cmim w=7u l=7u
xmv1_ip vtune v1ip vtune vss sg13_lv_nmos w=4u l=0.3u ng=2 rfmode=1
xcc1_ip ip v1ip cap_cmim w=10u l=10u
xrv1_ip vdd v1ip vss rppd w=0.5u l=38u b=0
xmdec vss ctap vss vss sg13_lv_nmos w=90u l=2u ng=18
xmlo co cn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xampinv amphi co vdd vss sg13g2_inv_1
xsw x1 band0 y1 vss case_switch
xrt vdd vo2 vss rppd w=0.5u l=5.6u b=0
xro1 vo2 vo3 vss rppd w=0.5u l=8.87u b=0
xro2 vo3 vss vss rppd w=0.5u l=21u b=0
.ends

.subckt case_switch a g b vss
xm a g mid vss sg13_lv_nmos w=1u l=0.13u ng=1
rmid mid b 10
.ends

.subckt case_osc ip in qp qn vtune band0 vb2 seq amphi vdd vss
xcore ip in qp qn tap vtune band0 vb2 seq amphi vdd vss case_core
rtap vdd tap 26
.ends

.subckt case_top ip in qp qn vtune band0 vb2 seq amphi vdd vss
xosc ip in qp qn vtune band0 vb2 seq amphi vdd vss case_osc
.ends
