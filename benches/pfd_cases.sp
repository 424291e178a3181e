pfd cases behind refbuf: resting, released and stopped reference
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp
.include blocks/chargepump.sp
.include blocks/loopfilter.sp

vsup vdd 0 {vdd}

* Each case has its own refbuf, pfd, pump and filter, with vtune starting at mid supply. refbuf inverts, so a PFD
* reference edge follows each falling source edge (5.6 ns + k 8 ns). The divider leads the next reference edge by
* about 0.8 ns at the pins and runs to the end of every case.
.subckt pfdcase src div en up dn ref refloss vtune vdd vss
rsrc src in 50
xbuf in ref vdd vss refbuf
cw_ref ref vss 10f
xpfd ref div en up upb dn dnb refloss vdd vss pfd
iref vdd iref 50u
xcp up upb dn dnb iref cp vdd vss chargepump
xlf cp vtune vss vmid vss loopfilter
vmid vmid vss {vdd/2}
.ends

vclk clk 0 pulse(0 {vdd} 1.55n 100p 100p 3.9n 8n)
vdiv_case divs_case 0 pulse(0 {vdd} 6.62n 80p 80p 3.92n 8n)
rdiv_case divs_case div_case 100
* the sequencer's en, 0.3 ns after the second reference edge at the PFD and 0.5 ns before its divider edge
ven_seq en_seq 0 pwl(0 0 14.1n 0 14.11n {vdd})

* rest: the source at mid supply throughout, en high from 2 ns
vsrc_rest src_rest 0 {vdd/2}
ven_rest en_rest 0 pwl(0 0 2n 0 2.01n {vdd})
xrest src_rest div_case en_rest up_rest dn_rest ref_rest refloss_rest vtune_rest vdd 0 pfdcase

* release: the source rests at mid supply until 1.5 ns, en from the sequencer
bsrc_rel src_rel 0 v = time < 1.5n ? {vdd/2} : v(clk)
xrel src_rel div_case en_seq up_rel dn_rel ref_rel refloss_rel vtune_rel vdd 0 pfdcase

* stopped reference: high after 42 ns, low after 46 ns, or at mid supply after 42 ns
bsrc_high src_high 0 v = time < 1.5n ? {vdd/2} : time < 42n ? v(clk) : {vdd}
xhigh src_high div_case en_seq up_high dn_high ref_high refloss_high vtune_high vdd 0 pfdcase
bsrc_low src_low 0 v = time < 1.5n ? {vdd/2} : time < 46n ? v(clk) : 0
xlow src_low div_case en_seq up_low dn_low ref_low refloss_low vtune_low vdd 0 pfdcase
bsrc_mid src_mid 0 v = time < 1.5n ? {vdd/2} : time < 42n ? v(clk) : {vdd/2}
xmid src_mid div_case en_seq up_mid dn_mid ref_mid refloss_mid vtune_mid vdd 0 pfdcase

* both stopped: the reference high and the divider low after 42 ns
bdiv_both divs_both 0 v = time < 42n ? v(divs_case) : 0
rdiv_both divs_both div_both 100
xboth src_high div_both en_seq up_both dn_both ref_both refloss_both vtune_both vdd 0 pfdcase

* DN HELD HIGH
* the pump and filter with DN held from 10 ns, as an unguarded PFD leaves them when the reference stops
iref_held vdd iref_held 50u
vdn_held dn_held 0 pwl(0 0 10n 0 10.05n {vdd})
bdnb_held dnb_held 0 v = {vdd} - v(dn_held)
xcp_held 0 vdd dn_held dnb_held iref_held cp_held vdd 0 chargepump
xlf_held cp_held vtune_held 0 vmid_held 0 loopfilter
vmid_held vmid_held 0 {vdd/2}
.ic v(xrest.cp)={vdd/2} v(xrest.xlf.n1)={vdd/2} v(vtune_rest)={vdd/2}
.ic v(xrel.cp)={vdd/2} v(xrel.xlf.n1)={vdd/2} v(vtune_rel)={vdd/2}
.ic v(xhigh.cp)={vdd/2} v(xhigh.xlf.n1)={vdd/2} v(vtune_high)={vdd/2}
.ic v(xlow.cp)={vdd/2} v(xlow.xlf.n1)={vdd/2} v(vtune_low)={vdd/2}
.ic v(xmid.cp)={vdd/2} v(xmid.xlf.n1)={vdd/2} v(vtune_mid)={vdd/2}
.ic v(xboth.cp)={vdd/2} v(xboth.xlf.n1)={vdd/2} v(vtune_both)={vdd/2}
.ic v(cp_held)={vdd/2} v(xlf_held.n1)={vdd/2} v(vtune_held)={vdd/2}

.option method=trap
.control
tran 2p 84n 0 10p
set wr_singlescale
set wr_vecnames
wrdata pfd_cases.txt v(vdd) v(div_case) v(en_seq) v(en_rest) v(vtune_held)
+ v(ref_rest) v(up_rest) v(dn_rest) v(refloss_rest) v(vtune_rest) v(xrest.cp) v(xrest.xlf.n1)
+ v(ref_rel) v(up_rel) v(dn_rel) v(refloss_rel) v(vtune_rel) v(xrel.cp) v(xrel.xlf.n1)
+ v(ref_high) v(up_high) v(dn_high) v(refloss_high) v(vtune_high) v(xhigh.cp) v(xhigh.xlf.n1)
+ v(ref_low) v(up_low) v(dn_low) v(refloss_low) v(vtune_low) v(xlow.cp) v(xlow.xlf.n1)
+ v(ref_mid) v(up_mid) v(dn_mid) v(refloss_mid) v(vtune_mid) v(xmid.cp) v(xmid.xlf.n1)
+ v(div_both) v(ref_both) v(up_both) v(dn_both) v(refloss_both) v(vtune_both)
.endc
.end
