pfd pulse widths and enable
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp
.include blocks/chargepump.sp

.param offset=0 enable=1
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 2n 80p 80p 3.92n 8n)
vdiv divs 0 pulse(0 {vdd} {2n + offset} 80p 80p 3.92n 8n)
ven ens 0 {enable * vdd}
rref refs ref 100
rdiv divs div 100
ren ens en 1k
xpfd ref div en up upb dn dnb refloss vdd 0 pfd

* pump as the load
iref vdd iref 50u
vout out 0 0.6
xcp up upb dn dnb iref out vdd 0 chargepump

.option method=trap
.control
* third cycle of each run, edges after 18 ns
alterparam offset=0
reset
tran 2p 24n 0 5p
let half = 0.5 * v(vdd)[0]
set half = "$&half"
echo "pfd figure half_v $half"
meas tran up_rise_zero when v(up)=$half rise=1 td=17n
echo "pfd figure up_rise_zero $&up_rise_zero"
meas tran up_fall_zero when v(up)=$half fall=1 td=17n
echo "pfd figure up_fall_zero $&up_fall_zero"
meas tran dn_rise_zero when v(dn)=$half rise=1 td=17n
echo "pfd figure dn_rise_zero $&dn_rise_zero"
meas tran dn_fall_zero when v(dn)=$half fall=1 td=17n
echo "pfd figure dn_fall_zero $&dn_fall_zero"
meas tran upb_fall_zero when v(upb)=$half fall=1 td=17n
echo "pfd figure upb_fall_zero $&upb_fall_zero"
meas tran dnb_fall_zero when v(dnb)=$half fall=1 td=17n
echo "pfd figure dnb_fall_zero $&dnb_fall_zero"
alterparam offset=100p
reset
tran 2p 24n 0 5p
meas tran up_rise_lead when v(up)=$half rise=1 td=17n
echo "pfd figure up_rise_lead $&up_rise_lead"
meas tran up_fall_lead when v(up)=$half fall=1 td=17n
echo "pfd figure up_fall_lead $&up_fall_lead"
meas tran dn_rise_lead when v(dn)=$half rise=1 td=17n
echo "pfd figure dn_rise_lead $&dn_rise_lead"
meas tran dn_fall_lead when v(dn)=$half fall=1 td=17n
echo "pfd figure dn_fall_lead $&dn_fall_lead"
alterparam offset=-100p
reset
tran 2p 24n 0 5p
meas tran up_rise_lag when v(up)=$half rise=1 td=17n
echo "pfd figure up_rise_lag $&up_rise_lag"
meas tran up_fall_lag when v(up)=$half fall=1 td=17n
echo "pfd figure up_fall_lag $&up_fall_lag"
meas tran dn_rise_lag when v(dn)=$half rise=1 td=17n
echo "pfd figure dn_rise_lag $&dn_rise_lag"
meas tran dn_fall_lag when v(dn)=$half fall=1 td=17n
echo "pfd figure dn_fall_lag $&dn_fall_lag"

* SMALL OFFSETS
* widths against a few ps of ref lead, to show there is no dead zone
foreach lead -20e-12 -5e-12 -2e-12 2e-12 5e-12 20e-12
  alterparam offset=$lead
  reset
  tran 2p 24n 0 5p
  meas tran ur when v(up)=$half rise=1 td=17n
  meas tran uf when v(up)=$half fall=1 td=17n
  meas tran dr when v(dn)=$half rise=1 td=17n
  meas tran df when v(dn)=$half fall=1 td=17n
  let up_width = uf - ur
  let dn_width = df - dr
  echo "pfd small $lead $&up_width $&dn_width"
end

alterparam offset=100p
alterparam enable=0
reset
tran 2p 24n 0 5p
meas tran up_max_disabled max v(up) from=2n to=24n
echo "pfd figure up_max_disabled $&up_max_disabled"
meas tran dn_max_disabled max v(dn) from=2n to=24n
echo "pfd figure dn_max_disabled $&dn_max_disabled"
.endc
.end
