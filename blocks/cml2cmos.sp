.subckt cml2cmos inp inn out vdd vss

* SIGNAL SIDE
* The inverter biases itself at its own trip point through the feedback resistor,
* so the AC-coupled CML swing crosses it symmetrically whatever the CML level.
xcap inp gp cap_cmim w=4u l=4u ; 24 fF, passes 0.8 of the swing
xrfp op1 gp vss rppd w=0.5u l=20u b=3 ; 42 kohm, corner near 150 MHz
xn1p op1 gp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gain stage
xp1p op1 gp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trip near vdd/2
xn2 out op1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives two TSPC clock inputs
xp2 out op1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; drives two TSPC clock inputs
cw_gp gp vss 1f ; est. 5 um
cw_op1 op1 vss 1f ; est. 5 um

* BALANCE SIDE
* A copy of the input stage on inn gives both CML outputs the same load.
xcan inn gn cap_cmim w=4u l=4u ; 24 fF, matches the signal side
xrfn on1 gn vss rppd w=0.5u l=20u b=3 ; 42 kohm, matches the signal side
xn1n on1 gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the signal side
xp1n on1 gn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the signal side
cw_gn gn vss 1f ; est. 5 um
cw_on1 on1 vss 1f ; est. 5 um
.ends
