chargepump DC sweep of out with static up and dn
.include header.spice
.include blocks/chargepump.sp

vsup vdd 0 {vdd}
iref vdd iref 50u
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 0.6
xcp up upb dn dnb iref out vdd 0 chargepump

.control
* idle, up on, dn on; i(vout) is the current the pump sends out of its out port
dc vout 0.3 0.9 0.01
wrdata chargepump_dc_idle.txt i(vout)
alter vup dc={vdd}
alter vupb dc=0
dc vout 0.3 0.9 0.01
wrdata chargepump_dc_up.txt i(vout)
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vout 0.3 0.9 0.01
wrdata chargepump_dc_dn.txt i(vout)
op
print v(xcp.vbp) v(xcp.vbpc) v(xcp.vbnc) v(iref) v(xcp.sn0) v(xcp.nsd) v(xcp.psu) v(xcp.dump) v(xcp.rpn)
print -i(vsup)
.endc
.end
