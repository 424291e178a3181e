mmd bench: modulus bits changing after the output edge
.include header.spice
.include blocks/div23_cml.sp
.include blocks/cml2cmos.sp
.include blocks/div23_tspc.sp
.include blocks/mmd.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CASE
* ptiming_case.spice holds nfrom, nto, tchange and tstop for this run.
.include ptiming_case.spice
.param fin=3.0e9 vtank={vdd-0.3} amp=0.5
.param a0={(nfrom-16)-2*floor((nfrom-16)/2)} b0={(nto-16)-2*floor((nto-16)/2)}
.param a1={floor((nfrom-16)/2)-2*floor((nfrom-16)/4)} b1={floor((nto-16)/2)-2*floor((nto-16)/4)}
.param a2={floor((nfrom-16)/4)-2*floor((nfrom-16)/8)} b2={floor((nto-16)/4)-2*floor((nto-16)/8)}
.param a3={floor((nfrom-16)/8)} b3={floor((nto-16)/8)}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 130u ; the bias block's idiv at tt

* CLOCK
vckp sp 0 sin({vtank} {amp} {fin} 0 0 0)
vckn sn 0 sin({vtank} {amp} {fin} 0 0 180)
rsp sp ckp 190
rsn sn ckn 190

* MODULUS BITS
* All four bits move together at tchange with 50 ps edges.
vp0 p0 0 pwl(0 {a0*vdd} {tchange} {a0*vdd} {tchange+50p} {b0*vdd})
vp1 p1 0 pwl(0 {a1*vdd} {tchange} {a1*vdd} {tchange+50p} {b1*vdd})
vp2 p2 0 pwl(0 {a2*vdd} {tchange} {a2*vdd} {tchange+50p} {b2*vdd})
vp3 p3 0 pwl(0 {a3*vdd} {tchange} {a3*vdd} {tchange+50p} {b3*vdd})

* DIVIDER AND LOAD
xmmd ckp ckn p0 p1 p2 p3 out ibias vdd 0 mmd
cload out 0 10f
xload buf out vdd 0 sg13g2_buf_1
cbuf buf 0 5f

.option method=trap
.tran 6p {tstop} 0 6p
.control
set wr_singlescale
set wr_vecnames
run
wrdata ptiming.txt v(out) v(p0) v(p3)
.endc
.end
