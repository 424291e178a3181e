qvco testbench: tuning, quadrature, start-up
.include header.spice
.include qvco_case.spice
.include blocks/qvco_core.sp
.include blocks/coil.sp
.include blocks/qvco.sp

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
cdec_vdd vdd 0 200p
iitail vdd itail 100u
vvb2 vb2_src 0 {vb2_v}
rvb2 vb2_src vb2 2k
vvb3 vb3_src 0 {vb3_v}
rvb3 vb3_src vb3 2k
rvtune vtune_src vtune 1k
cvtune vtune 0 20p

* BAND CODE
vband0 band0_src 0 {vdd*band0_v}
rband0 band0_src band0 100
vband1 band1_src 0 {vdd*band1_v}
rband1 band1_src band1 100
vband2 band2_src 0 {vdd*band2_v}
rband2 band2_src band2 100

xqvco ip in qp qn vtune band0 band1 band2 vb2 vb3 itail vdd 0 qvco

* LOADS
* Estimates until the real blocks are in: quadbuf input 25 fF, CML divider
* input (dummy on Q) 15 fF, quaddet input 5 fF and 15 fF of wire on each node.
cload_ip ip 0 60f
cload_in in 0 60f
cload_qp qp 0 60f
cload_qn qn 0 60f

.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
run
wrdata qvco.dat v(ip) v(in) v(qp) v(qn) i(vsupply)
.endc
.end
