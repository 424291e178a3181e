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
* itail goes into a copy of the core's own diode, and iqbuf, idiv and idum into copies of the input diodes of quadbuf,
* div23_cml and the dummy cell.
vmt itail ltail 0
vmq iqbuf lq 0
vmd idiv ld 0
vmu idum lu 0
vmc icp lc 0
xlt ltail ltail 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlq lq lq 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xld ld ld 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
xlu lu lu 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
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
set results = bias_results.txt
echo "# bias bench" > $results

* START-UP
* run low, trim code 16, tail code 2 (100 uA), pump code 6
tran 1n 4u
meas tran t_itail when i(vmt)=90u rise=1
meas tran itail_end find i(vmt) at=4u
meas tran icp_end find i(vmc) at=4u
meas tran vmid_end find v(vmid) at=4u
meas tran vb3_end find v(vb3) at=4u
let t_itail_us = t_itail*1e6
let itail_end_ua = itail_end*1e6
let icp_end_ua = icp_end*1e6
echo "startup_itail_90pct_us $&t_itail_us (supply ramp ends at 1 us)" >> $results
echo "startup_itail_at_4us_ua $&itail_end_ua" >> $results
echo "startup_iref_cp_at_4us_ua $&icp_end_ua" >> $results
echo "startup_vmid_at_4us_v $&vmid_end" >> $results
echo "startup_vb3_at_4us_v $&vb3_end" >> $results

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
echo "itail_ua $&i_tail (code 2)" >> $results
echo "iqbuf_ua $&i_qbuf" >> $results
echo "idiv_ua $&i_div" >> $results
echo "idum_ua $&i_dum" >> $results
echo "iref_cp_ua $&i_cp (code 6)" >> $results
let mid = v(vmid)
let low = v(vlow)
let high = v(vhigh)
echo "vmid_v $&mid" >> $results
echo "vlow_v $&low" >> $results
echo "vhigh_v $&high" >> $results
let follower2_ua = (@n.xbias.xmfsa2.nsg13_lv_pmos[ids] + @n.xbias.xmfsb2.nsg13_lv_pmos[ids] + @n.xbias.xmfs2.nsg13_lv_pmos[ids])*ua
let follower3_ua = (@n.xbias.xmfsa3.nsg13_lv_pmos[ids] + @n.xbias.xmfsb3.nsg13_lv_pmos[ids] + @n.xbias.xmfs3.nsg13_lv_pmos[ids])*ua
let source_bias_ua = @n.xbias.xmpfs.nsg13_lv_pmos[ids]*ua
echo "follower_supply_ua vb2 $&follower2_ua vb3 $&follower3_ua shared_bias $&source_bias_ua" >> $results

* GATE LEVELS AND TRIM CODES
foreach level 0 1
  let run_v = $level*$supply_value
  alter vrun dc = $&run_v
  foreach code 0 1 15 16 17 30 31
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
    let second = v(vb2)
    let third = v(vb3)
    let offset_mv = (v(vb2) - v(vb3))*1000
    let follow2_mv = (v(vb2) - v(xbias.sel))*1000
    let follow3_mv = (v(vb3) - v(xbias.tap16))*1000
    echo "run $level code $code vb3_v $&third vb2_v $&second vb2_minus_vb3_mv $&offset_mv follower_offset_mv vb2 $&follow2_mv vb3 $&follow3_mv" >> $results
    if c = 0
      set vb2_first = $&second
    end
    if c = 31
      set vb2_last = $&second
    end
  end
  let step_mv = ($vb2_last - $vb2_first)*1000/31
  echo "run $level step_mv $&step_mv" >> $results
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $supply_value

* TAIL CODE
set previous = 0
set smallest = 1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let b0 = (c - 2*floor(c/2))*$supply_value
  let b1 = (floor(c/2) - 2*floor(c/4))*$supply_value
  let b2 = (floor(c/4) - 2*floor(c/8))*$supply_value
  let b3 = floor(c/8)*$supply_value
  alter va0 dc = $&b0
  alter va1 dc = $&b1
  alter va2 dc = $&b2
  alter va3 dc = $&b3
  op
  let tail_ua = i(vmt)*1e6
  let ideal_ua = (8 + c)*10
  let error_pct = (tail_ua/ideal_ua - 1)*100
  let gate_v = v(ltail)
  echo "tail code $code itail_ua $&tail_ua error_pct $&error_pct diode_v $&gate_v" >> $results
  let change = tail_ua - $previous
  if c > 0
    if change < $smallest
      set smallest = $&change
    end
  end
  set previous = $&tail_ua
end
echo "tail smallest_step_ua $smallest" >> $results
alter va0 dc = 0
alter va1 dc = $supply_value
alter va2 dc = 0
alter va3 dc = 0

* PUMP CODE
* iref_cp is a third of the pump current, (9 + code) x 10/3 uA
foreach code 0 6 15
  let c = $code
  let b0 = (c - 2*floor(c/2))*$supply_value
  let b1 = (floor(c/2) - 2*floor(c/4))*$supply_value
  let b2 = (floor(c/4) - 2*floor(c/8))*$supply_value
  let b3 = floor(c/8)*$supply_value
  alter vi0 dc = $&b0
  alter vi1 dc = $&b1
  alter vi2 dc = $&b2
  alter vi3 dc = $&b3
  op
  let pump_ua = i(vmc)*1e6
  let ideal_ua = (9 + c)*10/3
  let error_pct = (pump_ua/ideal_ua - 1)*100
  echo "pump code $code iref_cp_ua $&pump_ua error_pct $&error_pct" >> $results
end
alter vi0 dc = 0
alter vi1 dc = $supply_value
alter vi2 dc = $supply_value
alter vi3 dc = 0

* DC LOAD
* +20 uA is drawn from each output (the follower sources), -20 uA is pushed into it.
foreach level 0 1
  let run_v = $level*$supply_value
  alter vrun dc = $&run_v
  op
  let second = v(vb2)
  let third = v(vb3)
  set second_free = $&second
  set third_free = $&third
  foreach load 20u -20u
    alter il2 dc = $load
    alter il3 dc = $load
    op
    let change2_mv = (v(vb2) - $second_free)*1000
    let change3_mv = (v(vb3) - $third_free)*1000
    echo "run $level load $load change_mv vb2 $&change2_mv vb3 $&change3_mv" >> $results
  end
  alter il2 dc = 0
  alter il3 dc = 0
end

* RUN TOGGLE
* run rises at 50 ns and falls at 300 ns at trim code 31. Settling is the last time either output is more than 1 mV
* (then 10 mV) from its final value, counted from the edge.
alter @vsup[pwl] = [ 0 $supply_value 1 $supply_value ]
alter @vrun[pwl] = [ 0 0 50n 0 50.1n $supply_value 300n $supply_value 300.1n 0 ]
alter vt0 dc = $supply_value
alter vt1 dc = $supply_value
alter vt2 dc = $supply_value
alter vt3 dc = $supply_value
tran 0.05n 550n 0 0.1n
meas tran vb3_high find v(vb3) at=295n
meas tran vb2_high find v(vb2) at=295n
meas tran vb3_low find v(vb3) at=545n
meas tran vb2_low find v(vb2) at=545n
let rise_window = (time gt 50n) and (time lt 300n)
let fall_window = time gt 300n
let rise_late = (abs(v(vb3) - vb3_high) gt 1m) or (abs(v(vb2) - vb2_high) gt 1m)
let fall_late = (abs(v(vb3) - vb3_low) gt 1m) or (abs(v(vb2) - vb2_low) gt 1m)
let rise_ns = (vecmax(rise_late*rise_window*time) - 50n)*1e9
let fall_ns = (vecmax(fall_late*fall_window*time) - 300n)*1e9
let rise_coarse = (abs(v(vb3) - vb3_high) gt 10m) or (abs(v(vb2) - vb2_high) gt 10m)
let fall_coarse = (abs(v(vb3) - vb3_low) gt 10m) or (abs(v(vb2) - vb2_low) gt 10m)
let rise_coarse_ns = (vecmax(rise_coarse*rise_window*time) - 50n)*1e9
let fall_coarse_ns = (vecmax(fall_coarse*fall_window*time) - 300n)*1e9
echo "toggle code 31 run_high vb3_v $&vb3_high vb2_v $&vb2_high run_low vb3_v $&vb3_low vb2_v $&vb2_low" >> $results
echo "toggle settle_1mv_ns run_rise $&rise_ns run_fall $&fall_ns" >> $results
echo "toggle settle_10mv_ns run_rise $&rise_coarse_ns run_fall $&fall_coarse_ns" >> $results
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0

* GATE DRIVE AT 3 GHZ
* The drive starts at 20 ns with run high. The mean over 80 to 100 ns is read against the mean over 10 to 20 ns.
alter @vrun[pwl] = [ 0 $supply_value 1 $supply_value ]
alter vdrive dc = 0.5
tran 2p 100n 0 4p
meas tran vb3_free avg v(vb3) from=10n to=20n
meas tran vb2_free avg v(vb2) from=10n to=20n
meas tran vb3_driven avg v(vb3) from=80n to=100n
meas tran vb2_driven avg v(vb2) from=80n to=100n
meas tran vb3_ripple pp v(vb3) from=80n to=100n
meas tran gate_swing pp v(g3a) from=80n to=100n
let change2_mv = (vb2_driven - vb2_free)*1000
let change3_mv = (vb3_driven - vb3_free)*1000
let ripple_mv = vb3_ripple*1000
echo "drive gate_swing_vpp $&gate_swing change_mv vb2 $&change2_mv vb3 $&change3_mv vb3_ripple_mvpp $&ripple_mv" >> $results
alter vdrive dc = 0

* POWER-DOWN
alter @vsup[pwl] = [ 0 $supply_value 1 $supply_value ]
alter ven dc = 0
op
let off_ua = -i(vsup)*1e6
let off_tail = i(vmt)*1e6
let off_cp = i(vmc)*1e6
let off_vb3 = v(vb3)
echo "off_supply_ua $&off_ua" >> $results
echo "off_itail_ua $&off_tail" >> $results
echo "off_iref_cp_ua $&off_cp" >> $results
echo "off_vb3_v $&off_vb3" >> $results
.endc
.end
