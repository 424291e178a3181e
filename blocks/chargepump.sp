.subckt chargepump up upb dn dnb iref out vdd vss

* BIAS
xmn0 sn0 iref vss vss sg13_lv_nmos w=12u l=1u ng=10 as=2.3p ad=2.3p ps=26u pd=26u ; reference unit, 30 to 80 uA by the icp code
xmn0c iref vbnc sn0 vss sg13_lv_nmos w=12u l=0.3u ng=4 as=2.3p ad=2.3p ps=26u pd=26u ; wide-swing cascode, sets sn0 like the outputs
xmbp vbpb iref vss vss sg13_lv_nmos w=2.4u l=1u ng=2 as=0.46p ad=0.46p ps=5.6u pd=5.6u ; 10 uA into the pmos bias diode
xmpb vbpb vbpb vdd vdd sg13_lv_pmos w=4.8u l=1u ng=2 as=0.92p ad=0.92p ps=10.4u pd=10.4u ; pmos tail reference
xmpnc vbnc vbpb vdd vdd sg13_lv_pmos w=4.8u l=1u ng=2 as=0.92p ad=0.92p ps=10.4u pd=10.4u ; 10 uA into the cascode diode
xmnc vbnc vbnc vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u ; vbnc about 140 mV above cascode vgs
xmbpc vbpc iref vss vss sg13_lv_nmos w=2.4u l=1u ng=2 as=0.46p ad=0.46p ps=5.6u pd=5.6u ; 10 uA out of the pmos cascode diode
xmpc vbpc vbpc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u ; vbpc about 140 mV below cascode vgs
xcbpc vdd vbpc cap_cmim w=18u l=18u ; 0.5 pF, cascode gates are kicked by the switching
xcbnc vbnc vss cap_cmim w=18u l=18u ; 0.5 pF

* UP SOURCE
xmpu psu vbp vdd vdd sg13_lv_pmos w=72u l=1u ng=30 as=13.8p ad=13.8p ps=156u pd=156u ; Icp, gate servoed by the replica
xmpuc pu vbpc psu vdd sg13_lv_pmos w=72u l=0.3u ng=12 as=13.8p ad=13.8p ps=156u pd=156u ; cascode
xmpso out upb pu vdd sg13_lv_pmos w=14.4u l=0.13u ng=6 as=3.26p ad=2.45p ps=21.9u pd=16.4u ; steer to out, wide for 240 uA at ss
xmpsd dump up pu vdd sg13_lv_pmos w=14.4u l=0.13u ng=6 as=3.26p ad=2.45p ps=21.9u pd=16.4u ; steer to dump

* DOWN SOURCE
xmnd nsd iref vss vss sg13_lv_nmos w=36u l=1u ng=30 as=6.9p ad=6.9p ps=78u pd=78u ; Icp, three units
xmndc nd vbnc nsd vss sg13_lv_nmos w=36u l=0.3u ng=12 as=6.9p ad=6.9p ps=78u pd=78u ; cascode
xmnso out dn nd vss sg13_lv_nmos w=10.8u l=0.13u ng=6 as=2.45p ad=1.84p ps=17.1u pd=12.8u ; steer to out, wide for 240 uA at ss
xmnsd dump dnb nd vss sg13_lv_nmos w=10.8u l=0.13u ng=6 as=2.45p ad=1.84p ps=17.1u pd=12.8u ; steer to dump

* SINK
xmnk sks iref vss vss sg13_lv_nmos w=3.6u l=1u ng=3 as=0.7p ad=0.7p ps=8.4u pd=8.4u ; Icp/10, holds the lead near 0.8 ns
xmnkc out vbnc sks vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1p ad=1p ps=6.7u pd=6.7u ; cascode

* REPLICA
xmpur rps vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=10 as=4.6p ad=4.6p ps=52u pd=52u ; one third of the up source
xmpurc rp vbpc rps vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=4.6p ad=4.6p ps=52u pd=52u ; cascode
xmpsr rpn vss rp vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.63p ad=0.816p ps=11u pd=5.48u ; switch, always on, a third of xmpso
xmnsr rpn vdd rn vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.22p ad=0.612p ps=8.56u pd=4.28u ; switch, always on, a third of xmnso
xmndrc rn vbnc rns vss sg13_lv_nmos w=12u l=0.3u ng=4 as=2.3p ad=2.3p ps=26u pd=26u ; cascode
xmndr rns iref vss vss sg13_lv_nmos w=12u l=1u ng=10 as=2.3p ad=2.3p ps=26u pd=26u ; one third of the down source

* REPLICA AMPLIFIER
* rpn is servoed to out, so the replica up current equals its down current at the output voltage. Both input
* pairs are folded through mirrors onto one NMOS and one PMOS output device, so vbp swings to within about
* 0.15 V of either rail at any input level.
xman1 pd1 out atn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.8p ad=0.8p ps=9u pd=9u ; weak inversion pair
xman2 pd2 rpn atn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xmant atn iref vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u ; 5 uA tail, low gm sets the loop crossing
xmap1 nd3 out atp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=17u pd=17u ; pmos pair for out below 0.55 V
xmap2 nd4 rpn atp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=17u pd=17u
xmapt atp vbpb vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1 as=0.82p ad=0.82p ps=5.5u pd=5.5u ; 5 uA tail
xmlp1 pd1 pd1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=9u pd=9u ; fold of the nmos pair
xmcp1 nd4 pd1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xmln3 nd3 nd3 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u ; fold of the pmos pair
xmcn3 pd2 nd3 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmlp2 pd2 pd2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=9u pd=9u ; sums the sourcing halves
xmop vbp pd2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=9u pd=9u ; output source
xmln4 nd4 nd4 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u ; sums the sinking halves
xmon vbp nd4 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u ; output sink
xcc vbp ccz cap_cmim w=36.5u l=36.5u ; 2 pF Miller
xrz ccz rpn vss rppd w=1u l=7u b=0 ; 1.8 kohm, moves the Miller zero into the left half plane

* DUMP BUFFER
xmbn1 bnd out btn vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.6p ad=1.6p ps=17u pd=17u ; weak inversion pair
xmbn2 dump dump btn vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.6p ad=1.6p ps=17u pd=17u
xmbnl1 bnd bnd vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.6p ad=1.6p ps=17u pd=17u ; mirror load
xmbnl2 dump bnd vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.6p ad=1.6p ps=17u pd=17u
xmbnt btn iref vss vss sg13_lv_nmos w=9.6u l=1u ng=8 as=1.8p ad=1.8p ps=21u pd=21u ; 40 uA tail, carries the 15 uA mean dump current
xmbp1 bpd out btp vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.2p ad=3.2p ps=34u pd=34u ; pmos pair for out below 0.55 V
xmbp2 dump dump btp vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.2p ad=3.2p ps=34u pd=34u
xmbpl1 bpd bpd vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=9u pd=9u ; mirror load
xmbpl2 dump bpd vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xmbpt btp vbpb vdd vdd sg13_lv_pmos w=19.2u l=1u ng=8 as=3.7p ad=3.7p ps=42u pd=42u ; 40 uA tail
xcd dump vss cap_cmim w=36.5u l=36.5u ; 2 pF, takes the 150 uA steps

* WIRES
cw_sn0 sn0 vss 2f ; est. 12 um
cw_vbnc vbnc vss 8f ; est. 50 um
cw_vbpb vbpb vss 5f ; est. 30 um
cw_vbpc vbpc vss 5f ; est. 30 um
cw_vbp vbp vss 8f ; est. 50 um
cw_psu psu vss 3f ; est. 15 um
cw_pu pu vss 3f ; est. 15 um
cw_nsd nsd vss 3f ; est. 15 um
cw_nd nd vss 3f ; est. 15 um
cw_sks sks vss 1f ; est. 5 um
cw_rps rps vss 2f ; est. 10 um
cw_rp rp vss 2f ; est. 10 um
cw_rpn rpn vss 3f ; est. 20 um
cw_ccz ccz vss 2f ; est. 10 um
cw_rn rn vss 2f ; est. 10 um
cw_rns rns vss 2f ; est. 10 um
cw_pd1 pd1 vss 2f ; est. 10 um
cw_pd2 pd2 vss 2f ; est. 10 um
cw_atn atn vss 1f ; est. 5 um
cw_nd3 nd3 vss 2f ; est. 10 um
cw_nd4 nd4 vss 2f ; est. 10 um
cw_atp atp vss 1f ; est. 5 um
cw_bnd bnd vss 2f ; est. 10 um
cw_btn btn vss 1f ; est. 5 um
cw_bpd bpd vss 2f ; est. 10 um
cw_btp btp vss 1f ; est. 5 um
cw_dump dump vss 5f ; est. 30 um
.ends
