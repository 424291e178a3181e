pfd pulse widths and enable
.include header.spice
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
xpfd ref div en up upb dn dnb vdd 0 pfd

* pump as the load
iref vdd iref 50u
vout out 0 0.6
xcp up upb dn dnb iref out vdd 0 chargepump

* RELEASE
* A second pfd behind refbuf. The source rests at mid supply until 1.5 ns, which leaves refbuf at its trip point,
* and then runs one clean cycle before en rises at 10.1 ns. That is just after ref falls at the pfd and 3.5 ns
* before the counted source edge at 13.6 ns. div leads by about 0.8 ns at the pins and is high at the release.
vref_rel srcref_rel 0 pwl(0 {vdd/2} 1.5n {vdd/2} 1.6n {vdd} 5.55n {vdd} 5.65n 0 9.55n 0 9.65n {vdd}
+ 13.55n {vdd} 13.65n 0 17.55n 0 17.65n {vdd} 21.55n {vdd} 21.65n 0)
rref_rel srcref_rel refin_rel 50
xbuf_rel refin_rel ref_rel vdd 0 refbuf
cw_ref_rel ref_rel 0 10f
vdiv_rel divs_rel 0 pulse(0 {vdd} 6.62n 80p 80p 3.92n 8n)
rdiv_rel divs_rel div_rel 100
ven_rel ens_rel 0 pwl(0 0 10.1n 0 10.11n {vdd})
ren_rel ens_rel en_rel 1k
xpfd_rel ref_rel div_rel en_rel up_rel upb_rel dn_rel dnb_rel vdd 0 pfd
iref_rel vdd iref_rel 50u
vout_rel out_rel 0 0.6
xcp_rel up_rel upb_rel dn_rel dnb_rel iref_rel out_rel vdd 0 chargepump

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
set wr_singlescale
set wr_vecnames
wrdata pfd_release.txt v(vdd) v(en_rel) v(ref_rel) v(div_rel) v(up_rel) v(dn_rel)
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
