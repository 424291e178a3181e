.subckt quadbuf ip in qp qn oip oin oqp oqn ibias vdd vss

* BIAS
* The input gates are biased from the ibias diode through the rppd resistors,
* so the idle current of every input device is a mirror of ibias.
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 120 uA, twice the input device
xcd ibias vss cap_cmim w=10u l=10u ; 150 fF, keeps gate ripple off the bias
cw_ibias ibias vss 17f ; est. 100 um

* CHANNEL OIP
xcca_oip ip ga_oip cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xccb_oip in gb_oip cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xrba_oip ibias ga_oip vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xrbb_oip ibias gb_oip vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xm1_oip d1_oip gb_oip vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm2_oip o1_oip ga_oip vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm3_oip d1_oip d1_oip vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xm4_oip o1_oip d1_oip vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xn1_oip o2_oip o1_oip vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; trip near the o1 midpoint
xp1_oip o2_oip o1_oip vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; trip near the o1 midpoint
xn2_oip o3_oip o2_oip vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u ; fanout 3.5
xp2_oip o3_oip o2_oip vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4 as=1.802p ad=1.292p ps=12.32u pd=8.32u ; ratio trimmed for 50 % duty
xn3_oip oip o3_oip vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; wire end rail to rail at 3.3 GHz
xp3_oip oip o3_oip vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; wire end rail to rail at 3.3 GHz
cw_ga_oip ga_oip vss 2f ; est. 10 um
cw_gb_oip gb_oip vss 2f ; est. 10 um
cw_d1_oip d1_oip vss 1f ; est. 5 um
cw_o1_oip o1_oip vss 1f ; est. 5 um
cw_o2_oip o2_oip vss 1f ; est. 5 um
cw_o3_oip o3_oip vss 2f ; est. 10 um

* CHANNEL OIN
xcca_oin in ga_oin cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xccb_oin ip gb_oin cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xrba_oin ibias ga_oin vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xrbb_oin ibias gb_oin vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xm1_oin d1_oin gb_oin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm2_oin o1_oin ga_oin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm3_oin d1_oin d1_oin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xm4_oin o1_oin d1_oin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xn1_oin o2_oin o1_oin vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; trip near the o1 midpoint
xp1_oin o2_oin o1_oin vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; trip near the o1 midpoint
xn2_oin o3_oin o2_oin vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u ; fanout 3.5
xp2_oin o3_oin o2_oin vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4 as=1.802p ad=1.292p ps=12.32u pd=8.32u ; ratio trimmed for 50 % duty
xn3_oin oin o3_oin vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; wire end rail to rail at 3.3 GHz
xp3_oin oin o3_oin vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; wire end rail to rail at 3.3 GHz
cw_ga_oin ga_oin vss 2f ; est. 10 um
cw_gb_oin gb_oin vss 2f ; est. 10 um
cw_d1_oin d1_oin vss 1f ; est. 5 um
cw_o1_oin o1_oin vss 1f ; est. 5 um
cw_o2_oin o2_oin vss 1f ; est. 5 um
cw_o3_oin o3_oin vss 2f ; est. 10 um

* CHANNEL OQP
xcca_oqp qp ga_oqp cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xccb_oqp qn gb_oqp cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xrba_oqp ibias ga_oqp vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xrbb_oqp ibias gb_oqp vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xm1_oqp d1_oqp gb_oqp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm2_oqp o1_oqp ga_oqp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm3_oqp d1_oqp d1_oqp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xm4_oqp o1_oqp d1_oqp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xn1_oqp o2_oqp o1_oqp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; trip near the o1 midpoint
xp1_oqp o2_oqp o1_oqp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; trip near the o1 midpoint
xn2_oqp o3_oqp o2_oqp vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u ; fanout 3.5
xp2_oqp o3_oqp o2_oqp vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4 as=1.802p ad=1.292p ps=12.32u pd=8.32u ; ratio trimmed for 50 % duty
xn3_oqp oqp o3_oqp vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; wire end rail to rail at 3.3 GHz
xp3_oqp oqp o3_oqp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; wire end rail to rail at 3.3 GHz
cw_ga_oqp ga_oqp vss 2f ; est. 10 um
cw_gb_oqp gb_oqp vss 2f ; est. 10 um
cw_d1_oqp d1_oqp vss 1f ; est. 5 um
cw_o1_oqp o1_oqp vss 1f ; est. 5 um
cw_o2_oqp o2_oqp vss 1f ; est. 5 um
cw_o3_oqp o3_oqp vss 2f ; est. 10 um

* CHANNEL OQN
xcca_oqn qn ga_oqn cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xccb_oqn qp gb_oqn cap_cmim w=4u l=4u ; 24 fF, passes 0.7 of the swing
xrba_oqn ibias ga_oqn vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xrbb_oqn ibias gb_oqn vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 130 MHz
xm1_oqn d1_oqn gb_oqn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm2_oqn o1_oqn ga_oqn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA idle, gm/ID 9.5
xm3_oqn d1_oqn d1_oqn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xm4_oqn o1_oqn d1_oqn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; carries the class-AB peaks
xn1_oqn o2_oqn o1_oqn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; trip near the o1 midpoint
xp1_oqn o2_oqn o1_oqn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; trip near the o1 midpoint
xn2_oqn o3_oqn o2_oqn vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u ; fanout 3.5
xp2_oqn o3_oqn o2_oqn vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4 as=1.802p ad=1.292p ps=12.32u pd=8.32u ; ratio trimmed for 50 % duty
xn3_oqn oqn o3_oqn vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; wire end rail to rail at 3.3 GHz
xp3_oqn oqn o3_oqn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; wire end rail to rail at 3.3 GHz
cw_ga_oqn ga_oqn vss 2f ; est. 10 um
cw_gb_oqn gb_oqn vss 2f ; est. 10 um
cw_d1_oqn d1_oqn vss 1f ; est. 5 um
cw_o1_oqn o1_oqn vss 1f ; est. 5 um
cw_o2_oqn o2_oqn vss 1f ; est. 5 um
cw_o3_oqn o3_oqn vss 2f ; est. 10 um
.ends
