mmd bench: moduli 16 to 31, supply current, clock input admittance
.include header.spice
.include blocks/div23_cml.sp
.include blocks/cml2cmos.sp
.include blocks/div23_tspc.sp
.include blocks/mmd.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* A tank node sits 0.3 V below vdd with 0.5 V of swing on each side. Its source
* impedance is the tank's parallel loss resistance, about 190 ohm a side.
.param fin=3.0e9 vtank={vdd-0.3} amp=0.5 n=24
.param p0={(n-16)-2*floor((n-16)/2)}
.param p1={floor((n-16)/2)-2*floor((n-16)/4)}
.param p2={floor((n-16)/4)-2*floor((n-16)/8)}
.param p3={floor((n-16)/8)}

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
* The bits come from a 50 ps edge before the divider starts, so they are static here.
vp0 p0 0 pulse(0 {p0*vdd} 50p 50p 50p 1 2)
vp1 p1 0 pulse(0 {p1*vdd} 50p 50p 50p 1 2)
vp2 p2 0 pulse(0 {p2*vdd} 50p 50p 50p 1 2)
vp3 p3 0 pulse(0 {p3*vdd} 50p 50p 50p 1 2)

* DIVIDER AND LOAD
xmmd ckp ckn p0 p1 p2 p3 out ibias vdd 0 mmd
cload out 0 10f
xload buf out vdd 0 sg13g2_buf_1
cbuf buf 0 5f

.option method=trap
.control
set wr_singlescale
set wr_vecnames
foreach modulus 16 20 24 28 31
  alterparam n=$modulus
  reset
  tran 6p 110n 0 6p
  wrdata mmd_n$modulus v(out) i(vdd) i(vckp) v(ckp) v(ckn) i(vckn)
end
rusage totcputime
.endc
.end
