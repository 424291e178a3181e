quadbuf bench
.include header.spice
.include blocks/quadbuf.sp
.include blocks/txwire.sp
.param freq=3g amp=0.4 rsrc=50
.param ampq={amp}
.option method=trap

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vbrail brail 0 {vdd}
iib brail ibias 120u ; the bias block's iqbuf at tt

* QUADRATURE TANK SOURCES
* The tank sits 0.3 V below vdd, at the centre tap of the core.
vsip src_ip 0 sin({vdd-0.3} {amp} {freq} 0 0 0)
vsin src_in 0 sin({vdd-0.3} {amp} {freq} 0 0 180)
vsqp src_qp 0 sin({vdd-0.3} {ampq} {freq} 0 0 -90)
vsqn src_qn 0 sin({vdd-0.3} {ampq} {freq} 0 0 90)
rsip src_ip meter_ip {rsrc}
rsin src_in meter_in {rsrc}
rsqp src_qp meter_qp {rsrc}
rsqn src_qn meter_qn {rsrc}
vmip meter_ip tank_ip 0
vmin meter_in tank_in 0
vmqp meter_qp tank_qp 0
vmqn meter_qn tank_qn 0

* BUFFER AND WIRES
xbuf tank_ip tank_in tank_qp tank_qn oip oin oqp oqn ibias vdd 0 quadbuf
xwip oip wip 0 txwire
xwin oin win 0 txwire
xwqp oqp wqp 0 txwire
xwqn oqn wqn 0 txwire

* RUN
* 42 cycles at 3 GHz in 0.5 ps steps, of which tools/quadbuf.py measures the last 20.
.control
tran 0.5p 14n 0 0.5p
linearize
wrdata quadbuf.dat v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) i(vmip) i(vmin) i(vmqp) i(vmqn) v(wip) v(win) v(wqp) v(wqn) v(oip) i(vsup)
.endc
.end
