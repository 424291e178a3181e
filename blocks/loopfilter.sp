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
* The oscillator holds 1.4 to 3.2 pF on vtune while it runs, so C3 is the smaller part of the last pole.
xc2 in vss cap_cmim w=54.8u l=54.8u ; C2 4.5 pF, pole with R1 at 7.7 MHz
xr3 in vtune vss rppd w=1u l=19.3u b=0 ; R3 5 kohm, pole at 8.0 to 12.6 MHz with C3 and the varactors at tt
xc3 vtune vss cap_cmim w=25.8u l=25.8u ; C3 1.0 pF, holds the pole near 12 MHz where the varactors fall to 1.5 pF

* HOLD
* nmos only, because the block has no vdd or hold complement. At ss its gate drive is vdd/2 less a threshold
* with body effect, so the width is set there.
xmh vtune hold vmid vss sg13_lv_nmos w=30u l=0.13u ng=10 as=6.1p ad=5.1p ps=38u pd=34u ; about 500 ohm at ss, 10 % of R3

* WIRES
cw_n1 n1 vss 60f ; est. 400 um across the C1 array
cw_in in vss 15f ; est. 100 um to C2 and R3
cw_vtune vtune vss 8f ; est. 50 um to C3 and the switch
.ends
