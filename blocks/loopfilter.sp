.subckt loopfilter in vtune hold vmid vss

* ZERO BRANCH
xc1a n1 vss cap_cmim w=65.8u l=65.8u ; C1 130 pF as 20 x 6.5 pF
xc1b n1 vss cap_cmim w=65.8u l=65.8u
xc1c n1 vss cap_cmim w=65.8u l=65.8u
xc1d n1 vss cap_cmim w=65.8u l=65.8u
xc1e n1 vss cap_cmim w=65.8u l=65.8u
xc1f n1 vss cap_cmim w=65.8u l=65.8u
xc1g n1 vss cap_cmim w=65.8u l=65.8u
xc1h n1 vss cap_cmim w=65.8u l=65.8u
xc1i n1 vss cap_cmim w=65.8u l=65.8u
xc1j n1 vss cap_cmim w=65.8u l=65.8u
xc1k n1 vss cap_cmim w=65.8u l=65.8u
xc1l n1 vss cap_cmim w=65.8u l=65.8u
xc1m n1 vss cap_cmim w=65.8u l=65.8u
xc1n n1 vss cap_cmim w=65.8u l=65.8u
xc1o n1 vss cap_cmim w=65.8u l=65.8u
xc1p n1 vss cap_cmim w=65.8u l=65.8u
xc1q n1 vss cap_cmim w=65.8u l=65.8u
xc1r n1 vss cap_cmim w=65.8u l=65.8u
xc1s n1 vss cap_cmim w=65.8u l=65.8u
xc1t n1 vss cap_cmim w=65.8u l=65.8u
xr1 in n1 vss rppd w=2u l=52u b=0 ; R1 6.8 kohm

* POLES
xc2 in vss cap_cmim w=60.5u l=60.5u ; C2 5.5 pF
xr3 in vtune vss rppd w=1u l=16.7u b=0 ; R3 4.4 kohm, 12 MHz with C3 alone
xc3 vtune vss cap_cmim w=44.7u l=44.7u ; C3 3 pF, 10 MHz with 0.6 pF of varactor added

* HOLD
* nmos only, because there is no vdd or hold complement at this level; vmid is low enough for it to pass
xmh vtune hold vmid vss sg13_lv_nmos w=10u l=0.13u ng=4 as=1.9p ad=1.9p ps=21u pd=21u ; about 1 kohm at vmid, small beside R3

* WIRES
cw_n1 n1 vss 10f ; est. 60 um
.ends
