.subckt cml2cmos inp inn out vdd vss

* REPLICA BIAS
* A shorted half-size copy of the gain stage sits at its trip point and biases both AC-coupled inputs through
* large resistors. A feedback resistor around the gain stage made the bias follow the input's duty, and the
* cycle after a swallow then lost its clock at ss.
xnr vt vt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of xn1p, same trip point
xpr vt vt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of xp1p, same trip point
xcr vt vss cap_cmim w=8u l=8u ; 96 fF, holds vt against the coupled kickback
cw_vt vt vss 2f ; est. 10 um

* SIGNAL SIDE
xcap inp gp cap_cmim w=5u l=5u ; 37 fF, passes about 0.7 of the swing to the wider gain stage
xrbp vt gp vss rppd w=0.5u l=20u b=9 ; 107 kohm, corner near 35 MHz, below the output rate
xn1p op1 gp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; full swing on op1 at ss, -40 C, 1.14 V
xp1p op1 gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; trip near vdd/2
xn2 out op1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives two TSPC clock inputs
xp2 out op1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; drives two TSPC clock inputs
cw_gp gp vss 1f ; est. 5 um
cw_op1 op1 vss 1f ; est. 5 um

* BALANCE SIDE
* A copy of the input stage on inn gives both CML outputs the same load.
xcan inn gn cap_cmim w=5u l=5u ; 37 fF, matches the signal side
xrbn vt gn vss rppd w=0.5u l=20u b=9 ; 107 kohm, matches the signal side
xn1n on1 gn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; matches the signal side
xp1n on1 gn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; matches the signal side
cw_gn gn vss 1f ; est. 5 um
cw_on1 on1 vss 1f ; est. 5 um
.ends
