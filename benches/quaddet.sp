quaddet bench
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/quaddet.sp
.param qerr=0 freq=3g amp=0.5 rsrc=50 tchop=52n selon=0 gest=28m
.option method=trap

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vlo vlor 0 0.3
vhi vhir 0 {vdd-0.3}
rlo vlor vlow 5k
rhi vhir vhigh 5k

* TANK SOURCES
* Q lags I by 90 degrees plus qerr.
vsi si 0 dc {vdd} ac 1 sin({vdd} {amp} {freq} 0 0 0)
vsib sib 0 sin({vdd} {amp} {freq} 0 0 180)
vsq sq 0 sin({vdd} {amp} {freq} 0 0 {-90-qerr})
vsqb sqb 0 sin({vdd} {amp} {freq} 0 0 {90-qerr})
rsi si mi {rsrc}
rsib sib mib {rsrc}
rsq sq mq {rsrc}
rsqb sqb mqb {rsrc}
vmi mi i 0
vmib mib ib 0
vmq mq q 0
vmqb mqb qb 0

* LOGIC
* clk rises at 4 ns and every 8 ns after. chop goes high at tchop, between decisions.
vclk clkr 0 pulse(0 {vdd} 3.95n 100p 100p 3.9n 8n)
vchop chopr 0 pwl(0 0 {tchop} 0 {tchop+0.1n} {vdd})
vsel selr 0 {selon*vdd}
ven enr 0 {vdd}
rclk clkr clk 100
rchop chopr chop 100
rsel selr sel 100
ren enr en 100

* TUNING NODE
* vtune on a 1.4 pF loop-filter capacitor, stepped through 1 kohm for the window checks
vtn vtnr 0 pwl(0 0.25 16n 0.25 16.1n 0.35 32n 0.35 32.1n 0.85 48n 0.85 48.1n 0.95)
rtn vtnr vtune 1k
ctn vtune 0 1.4p

xdet i ib q qb vtune vlow vhigh clk chop sel en out seqok vdd 0 quaddet
cout out 0 5f
cseq seqok 0 10f

* FILTER START
* gest is the expected gain, so the filters start near their settled difference
.ic v(xdet.fa1)={vdd/2+gest*qerr/2} v(xdet.fa)={vdd/2+gest*qerr/2}
.ic v(xdet.fb1)={vdd/2-gest*qerr/2} v(xdet.fb)={vdd/2-gest*qerr/2}

.control
set results = quaddet_results.txt
echo "# quaddet bench, tt" > $results

* INPUT CAPACITANCE
ac lin 1 3g 3g
let cin_on = imag(i(vmi))/(2*pi*3e9)*1e15
echo "cin_on_ff $&cin_on" >> $results
alter ven dc = 0
ac lin 1 3g 3g
let cin_off = imag(i(vmi))/(2*pi*3e9)*1e15
echo "cin_off_ff $&cin_off" >> $results
op
let off_ua = -i(vsup)*1e6
echo "off_supply_ua $&off_ua" >> $results
alter ven dc = 1.2

* QUADRATURE ERROR
foreach err 0 4 -4
  alterparam qerr = $err
  reset
  tran 5p 80n uic
  let diff = (v(xdet.fa) - v(xdet.fb))*1000
  meas tran diff_mv avg diff from=36n to=52n
  meas tran diff1_mv avg diff from=60n to=80n
  meas tran dec_chop0 find v(out) at=51n
  meas tran dec_chop1 find v(out) at=79n
  meas tran supply_ua avg i(vsup) from=36n to=80n
  let p_mw = -supply_ua*1.2*1000
  echo "qerr_deg $err diff_mv $&diff_mv diff_late_mv $&diff1_mv out_chop0_v $&dec_chop0 out_chop1_v $&dec_chop1 power_mw $&p_mw" >> $results
  if $err = 4
    set diff_plus = $&diff1_mv
  end
  if $err = -4
    set diff_minus = $&diff1_mv
  end
end
let gain = ($diff_plus - $diff_minus)/8
echo "gain_mv_per_deg_late $&gain" >> $results

* WINDOW CHECKS
* vtune 0.25 and 0.35 V against vlow with chop low, then 0.85 and 0.95 V against vhigh with chop high.
* The tank sources are stopped, which allows a longer time step.
alterparam qerr = 0
alterparam amp = 0
alterparam selon = 1
alterparam tchop = 32n
reset
tran 20p 64n
meas tran win_025 find v(out) at=15n
meas tran win_035 find v(out) at=31n
meas tran win_085 find v(out) at=47n
meas tran win_095 find v(out) at=63n
echo "sel vtune_v 0.25 chop 0 out_v $&win_025" >> $results
echo "sel vtune_v 0.35 chop 0 out_v $&win_035" >> $results
echo "sel vtune_v 0.85 chop 1 out_v $&win_085" >> $results
echo "sel vtune_v 0.95 chop 1 out_v $&win_095" >> $results
let vtune_error = (v(vtune) - v(vtnr))*1000
meas tran kick_max max vtune_error from=24n to=32n
meas tran kick_min min vtune_error from=24n to=32n
echo "vtune_disturbance_mv max $&kick_max min $&kick_min" >> $results
meas tran sel_supply avg i(vsup) from=20n to=32n
let sel_ua = -sel_supply*1e6
echo "sel_supply_ua $&sel_ua" >> $results
.endc
.end
