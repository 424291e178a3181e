bias offset bench
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/bias.sp
.option method=trap

* SUPPLY AND CONTROLS
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enr 0 {vdd}
rven enr en 100
vrun runr 0 dc 0 pwl(0 0 1 0)
rrun runr run 100
vt0 t0r 0 0
vt1 t1r 0 0
vt2 t2r 0 0
vt3 t3r 0 0
vt4 t4r 0 {vdd}
rt0 t0r t0 100
rt1 t1r t1 100
rt2 t2r t2 100
rt3 t3r t3 100
rt4 t4r t4 100
vi0 i0r 0 0
vi1 i1r 0 {vdd}
vi2 i2r 0 {vdd}
vi3 i3r 0 0
ri0 i0r i0 100
ri1 i1r i1 100
ri2 i2r i2 100
ri3 i3r i3 100
va0 a0r 0 0
va1 a1r 0 {vdd}
va2 a2r 0 0
va3 a3r 0 0
ra0 a0r a0 100
ra1 a1r a1 100
ra2 a2r a2 100
ra3 a3r a3 100

xbias vdd 0 en run t0 t1 t2 t3 t4 i0 i1 i2 i3 a0 a1 a2 a3 vb2 vb3 vmid vlow vhigh icp itail iqbuf idiv idum bias

* RECEIVING DIODES
* itail goes into a copy of the core's own diode.
vmt itail ltail 0
vmq iqbuf lq 0
vmd idiv ld 0
vmu idum lu 0
vmc icp lc 0
xlt ltail ltail 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlq lq lq 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xld ld ld 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xlu lu lu 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xlc lc lc 0 0 sg13_lv_nmos w=12u l=1u ng=10 as=2.3p ad=2.3p ps=26u pd=26u

* GATE LOADS
* Each of vb2 and vb3 feeds two 10 kohm gate resistors like the core's, into 0.3 pF gates driven at 3 GHz through
* 2.4 pF. Both gates of an output are driven in phase, which is worse than the core's antiphase pair.
* vdrive sets the drive amplitude, and il2 and il3 draw a DC load current from the outputs.
vdrive drive_on 0 0
bdrive drive 0 v = v(drive_on)*(time > 20n ? 1 : 0)*sin(1.884955592e10*time)
xrg2a vb2 g2a 0 rppd w=0.5u l=20u b=0
xrg2b vb2 g2b 0 rppd w=0.5u l=20u b=0
xrg3a vb3 g3a 0 rppd w=0.5u l=20u b=0
xrg3b vb3 g3b 0 rppd w=0.5u l=20u b=0
cg2a g2a 0 0.3p
cg2b g2b 0 0.3p
cg3a g3a 0 0.3p
cg3b g3b 0 0.3p
cd2a drive g2a 2.4p
cd2b drive g2b 2.4p
cd3a drive g3a 2.4p
cd3b drive g3b 2.4p
cw2 vb2 0 20f
cw3 vb3 0 20f
il2 vb2 0 0
il3 vb3 0 0
cvmid vmid 0 20f
cvlow vlow 0 20f
cvhigh vhigh 0 20f

.control
* Run with --seed N for one mismatch sample. vb2 - vb3 at code 16 is the followers' own offset.
set results = bias_offset_results.txt
op
let low_mv = (v(vb2) - v(vb3))*1000
set offset_low = $&low_mv
let supply = v(vdd)
alter vrun dc = $&supply
op
let high_mv = (v(vb2) - v(vb3))*1000
echo "offset_mv run_low $offset_low run_high $&high_mv" > $results
.endc
.end
