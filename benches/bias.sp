bias bench
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/bias.sp
.option method=trap

* SUPPLY AND CONTROLS
* The supply ramps over 1 us for the start-up check, en follows it through 100 ohm.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enr 0 {vdd}
rven enr en 100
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

xbias vdd 0 en t0 t1 t2 t3 t4 vb2 vb3 vmid vlow vhigh icp itail iqbuf idiv idum bias

* RECEIVING DIODES
vmt itail lt 0
vmq iqbuf lq 0
vmd idiv ld 0
vmu idum lu 0
vmc icp lc 0
xlt lt lt 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xlq lq lq 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xld ld ld 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xlu lu lu 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xlc lc lc 0 0 sg13_lv_nmos w=12u l=1u ng=10 as=2.3p ad=2.3p ps=26u pd=26u

* GATE LOADS
cvb2 vb2 0 50f
cvb3 vb3 0 50f
cvmid vmid 0 20f
cvlow vlow 0 20f
cvhigh vhigh 0 20f

.control
set results = bias_results.txt
echo "# bias bench, tt" > $results

* START-UP
tran 1n 4u
meas tran t_itail when i(vmt)=90u rise=1
meas tran itail_end find i(vmt) at=4u
meas tran icp_end find i(vmc) at=4u
meas tran vmid_end find v(vmid) at=4u
let t_itail_us = t_itail*1e6
let itail_end_ua = itail_end*1e6
let icp_end_ua = icp_end*1e6
echo "startup_itail_90pct_us $&t_itail_us (supply ramp ends at 1 us)" >> $results
echo "startup_itail_at_4us_ua $&itail_end_ua" >> $results
echo "startup_iref_cp_at_4us_ua $&icp_end_ua" >> $results
echo "startup_vmid_at_4us_v $&vmid_end" >> $results

* OPERATING POINT
op
let supply = v(vdd)
set supply_value = $&supply
let power_mw = -i(vsup)*supply*1000
echo "supply_v $&supply" >> $results
echo "power_mw $&power_mw" >> $results
let ua = 1e6
let i_tail = i(vmt)*ua
let i_qbuf = i(vmq)*ua
let i_div = i(vmd)*ua
let i_dum = i(vmu)*ua
let i_cp = i(vmc)*ua
echo "itail_ua $&i_tail" >> $results
echo "iqbuf_ua $&i_qbuf" >> $results
echo "idiv_ua $&i_div" >> $results
echo "idum_ua $&i_dum" >> $results
echo "iref_cp_ua $&i_cp" >> $results
let mid = v(vmid)
let low = v(vlow)
let high = v(vhigh)
let third = v(vb3)
echo "vmid_v $&mid" >> $results
echo "vlow_v $&low" >> $results
echo "vhigh_v $&high" >> $results
echo "vb3_v $&third" >> $results

* TRIM CODES
foreach code 0 1 8 15 16 17 24 30 31
  let c = $code
  let b0 = (c - 2*floor(c/2))*$supply_value
  let b1 = (floor(c/2) - 2*floor(c/4))*$supply_value
  let b2 = (floor(c/4) - 2*floor(c/8))*$supply_value
  let b3 = (floor(c/8) - 2*floor(c/16))*$supply_value
  let b4 = floor(c/16)*$supply_value
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  op
  let offset_mv = (v(vb2) - v(vb3))*1000
  let second = v(vb2)
  echo "code $code vb2_v $&second vb2_minus_vb3_mv $&offset_mv" >> $results
  if c = 0
    set vb2_first = $&second
  end
  if c = 31
    set vb2_last = $&second
  end
end
let step_mv = ($vb2_last - $vb2_first)*1000/31
echo "step_mv $&step_mv" >> $results

* POWER-DOWN
alter ven dc = 0
op
let off_ua = -i(vsup)*1e6
let off_tail = i(vmt)*1e6
let off_cp = i(vmc)*1e6
echo "off_supply_ua $&off_ua" >> $results
echo "off_itail_ua $&off_tail" >> $results
echo "off_iref_cp_ua $&off_cp" >> $results
.endc
.end
