.subckt pfd ref div en up upb dn dnb refloss vdd vss

* ENABLE
* en is taken on the falling reference edge. The sequencer moves en just after a rising edge, before that cycle's
* divider edge, and a release there would start with a divider period of DN. A stopped reference never releases it.
xirefb refb ref vdd vss sg13g2_inv_1
xsync ens ensb refb en en vdd vss sg13g2_dfrbp_1 ; en low clears it at once
xena ena ensb lost vdd vss sg13g2_nor2_1 ; released and no lost reference

* REFERENCE GUARD
* Divider edges after the clear that each rising reference edge starts, counted 0, 1, 2, 3 and held at 3. The clear
* lasts 0.5 ns (ff) to 1 ns (ss), longer than the counter's reset to output, so an edge inside it is not counted and
* one at its end counts once at most. Locked, at most two edges fall between a clear and the next reference edge
* (periods of 6.5 to 9.6 ns against 8 ns), so the third edge without a reference edge trips it.
xrefd1 refd1 ref vdd vss sg13g2_dlygate4sd3_1
xrefd2 refd refd1 vdd vss sg13g2_dlygate4sd3_1 ; sets the clear's width
xclrp clrp refd ref vdd vss sg13g2_nand2b_1 ; low while ref is high and refd is not yet
xclr clrb clrp en vdd vss sg13g2_and2_1 ; also cleared while en is low
xcnta qa qan div da clrb vdd vss sg13g2_dfrbp_1
xcntb qb qbn div db clrb vdd vss sg13g2_dfrbp_1
xda da qa qbn vdd vss sg13g2_nand2_1 ; a' = not a or b
xdb db qan qbn vdd vss sg13g2_nand2_1 ; b' = a or b
xlost lost qan qbn vdd vss sg13g2_nor2_1 ; third edge, a and b

* REFLOSS
* set by lost while en is high, cleared by en low
xienb enb en vdd vss sg13g2_inv_1
xset set lost en vdd vss sg13g2_and2_1
xlatch1 refloss enb lossb vdd vss sg13g2_nor2_1
xlatch2 lossb set refloss vdd vss sg13g2_nor2_1

* REF FLIP-FLOP
xmr1 rn1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge, off in reset
xmr2 rx ref rn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3 rx rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset pull-down
xmr4 ry rx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr5 ry ref rn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate on the ref edge
xmr6 rn2 rx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr7 rq ry vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives upb, the pass gate and the reset gate
xmr8 rq ry vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmr9 upb rq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr10 upb rq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr11 up vdd rq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass gate matches the upb inverter delay
xmr12 up vss rq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIV FLIP-FLOP
xmd1 dn1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge, off in reset
xmd2 dx div dn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3 dx rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset pull-down
xmd4 dy dx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd5 dy div dn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; evaluate on the div edge
xmd6 dn2 dx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd7 dq dy vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd8 dq dy vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmd9 dnb dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd10 dnb dq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd11 dn vdd dq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass gate matches the dnb inverter delay
xmd12 dn vss dq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET GATE
xma1 both rq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; both = nand(up, dn), taken before the pass gates
xma2 both dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma3 both rq na vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma4 na dq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1 rst both vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; rst = nand(both, ena), high also while ena is low
xmb2 rst ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 rst both nb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4 nb ena vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRES
cw_rn1 rn1 vss 0.5f ; est. 3 um
cw_rx rx vss 1f ; est. 6 um
cw_ry ry vss 1f ; est. 6 um
cw_rn2 rn2 vss 0.5f ; est. 3 um
cw_dn1 dn1 vss 0.5f ; est. 3 um
cw_dx dx vss 1f ; est. 6 um
cw_dy dy vss 1f ; est. 6 um
cw_dn2 dn2 vss 0.5f ; est. 3 um
cw_rq rq vss 2f ; est. 12 um
cw_dq dq vss 2f ; est. 12 um
cw_both both vss 1f ; est. 6 um
cw_na na vss 0.5f ; est. 3 um
cw_nb nb vss 0.5f ; est. 3 um
cw_rst rst vss 3f ; est. 20 um
.ends
