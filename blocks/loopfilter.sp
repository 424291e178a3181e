.subckt loopfilter in vtune hold vmid vss

* ZERO BRANCH
xc1a n1 vss cap_cmim w=73u l=73u ; C1 200 pF as 25 x 8 pF
xc1b n1 vss cap_cmim w=73u l=73u
xc1c n1 vss cap_cmim w=73u l=73u
xc1d n1 vss cap_cmim w=73u l=73u
xc1e n1 vss cap_cmim w=73u l=73u
xc1f n1 vss cap_cmim w=73u l=73u
xc1g n1 vss cap_cmim w=73u l=73u
xc1h n1 vss cap_cmim w=73u l=73u
xc1i n1 vss cap_cmim w=73u l=73u
xc1j n1 vss cap_cmim w=73u l=73u
xc1k n1 vss cap_cmim w=73u l=73u
xc1l n1 vss cap_cmim w=73u l=73u
xc1m n1 vss cap_cmim w=73u l=73u
xc1n n1 vss cap_cmim w=73u l=73u
xc1o n1 vss cap_cmim w=73u l=73u
xc1p n1 vss cap_cmim w=73u l=73u
xc1q n1 vss cap_cmim w=73u l=73u
xc1r n1 vss cap_cmim w=73u l=73u
xc1s n1 vss cap_cmim w=73u l=73u
xc1t n1 vss cap_cmim w=73u l=73u
xc1u n1 vss cap_cmim w=73u l=73u
xc1v n1 vss cap_cmim w=73u l=73u
xc1w n1 vss cap_cmim w=73u l=73u
xc1x n1 vss cap_cmim w=73u l=73u
xc1y n1 vss cap_cmim w=73u l=73u
xr1 in n1 vss rppd w=2u l=36.1u b=0 ; R1 4.7 kohm

* POLES
xc2 in vss cap_cmim w=60.5u l=60.5u ; C2 5.5 pF
xr3 in vtune vss rppd w=1u l=30.9u b=0 ; R3 8 kohm
xc3 vtune vss cap_cmim w=31.6u l=31.6u ; C3 1.5 pF, 9.5 MHz with R3 and 0.6 pF of varactor

* HOLD
* nmos only, because the block has no vdd or hold complement. At ss its gate drive is vdd/2 less a threshold
* with body effect, so the width is set there.
xmh vtune hold vmid vss sg13_lv_nmos w=30u l=0.13u ng=10 as=6.1p ad=5.1p ps=38u pd=34u ; about 500 ohm at ss, 6 % of R3

* WIRES
cw_n1 n1 vss 60f ; est. 400 um across the C1 array
cw_in in vss 15f ; est. 100 um to C2 and R3
cw_vtune vtune vss 8f ; est. 50 um to C3 and the switch
.ends
