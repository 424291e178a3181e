.subckt refbuf in out vdd vss

* INPUT COUPLING
xcin in a cap_cmim w=26u l=26u ; 1 pF, ac coupling
xrfb a b vss rppd w=0.5u l=115u b=0 ; 60 kohm self-bias, 2.7 MHz corner with xcin

* SELF-BIASED INVERTER
xm1p b a vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.8p ad=0.8p ps=9u pd=9u ; trip point near vdd/2, about 70 uA
xm1n b a vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SQUARING
* The squaring inverter trips 40 to 107 mV above the bias of b (ss at -40 C to ff at 125 C), so a stopped input,
* which leaves b at its bias, holds out low instead of at mid supply, where it would set the PFD.
xm2p c b vdd vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=2.4p ad=2.4p ps=25u pd=25u ; three times the first's P/N ratio
xm2n c b vss vss sg13_lv_nmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm3p out c vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.2p ad=1.2p ps=13u pd=13u ; drives pfd, 20 fF and a cell buffer
xm3n out c vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* WIRES
cw_a a vss 2f ; est. 10 um
cw_b b vss 2f ; est. 10 um
cw_c c vss 1f ; est. 6 um
.ends
