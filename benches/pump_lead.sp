pfd and chargepump, net charge per cycle against the ref to div lead
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp
.include blocks/chargepump.sp

* refbuf inverts, so the pfd ref edge follows the falling source edge at 5.1 ns + k 8 ns
.param lead=0.8n enable=1
vsup vdd 0 {vdd}
vref srcref 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
rref srcref refin 50
xbuf refin ref vdd 0 refbuf
cref ref 0 20f
vdiv srcdiv 0 pulse(0 {vdd} {5.38n + lead} 60p 60p 3.94n 8n)
rdiv srcdiv div 200
ven ens 0 {enable * vdd}
ren ens en 1k
xpfd ref div en up upb dn dnb refloss vdd 0 pfd
iref vdd iref 50u
vout out 0 0.6
xcp up upb dn dnb iref out vdd 0 chargepump

.option method=trap
.control
* sixth cycle, window 43 ns to 51 ns around the ref edge near 45.35 ns
set half = 0.6
alterparam lead=0
reset
tran 2p 52n 0 5p
let vmid = 0.5 * v(vdd)[0]
set half = "$&vmid"
meas tran up_rise_zero when v(up)=$half rise=1 td=43n
meas tran up_fall_zero when v(up)=$half fall=1 td=43n
meas tran dn_rise_zero when v(dn)=$half rise=1 td=43n
meas tran dn_fall_zero when v(dn)=$half fall=1 td=43n
meas tran ref_zero when v(ref)=$half rise=1 td=43n
meas tran div_zero when v(div)=$half rise=1 td=43n
echo "pump_lead figure ref_zero $&ref_zero"
echo "pump_lead figure div_zero $&div_zero"
echo "pump_lead figure up_rise_zero $&up_rise_zero"
echo "pump_lead figure up_fall_zero $&up_fall_zero"
echo "pump_lead figure dn_rise_zero $&dn_rise_zero"
echo "pump_lead figure dn_fall_zero $&dn_fall_zero"

alterparam enable=0
reset
tran 2p 52n 0 5p
meas tran charge_disabled integ i(vout) from=43n to=51n
echo "pump_lead figure charge_disabled $&charge_disabled"
alterparam enable=1

alterparam lead=0.5n
reset
tran 2p 52n 0 5p
meas tran ref_a when v(ref)=$half rise=1 td=43n
meas tran div_a when v(div)=$half rise=1 td=43n
meas tran charge_a integ i(vout) from=43n to=51n
echo "pump_lead point $&ref_a $&div_a $&charge_a"
alterparam lead=0.7n
reset
tran 2p 52n 0 5p
meas tran ref_c when v(ref)=$half rise=1 td=43n
meas tran div_c when v(div)=$half rise=1 td=43n
meas tran charge_c integ i(vout) from=43n to=51n
echo "pump_lead point $&ref_c $&div_c $&charge_c"
alterparam lead=0.9n
reset
tran 2p 52n 0 5p
meas tran ref_e when v(ref)=$half rise=1 td=43n
meas tran div_e when v(div)=$half rise=1 td=43n
meas tran charge_e integ i(vout) from=43n to=51n
echo "pump_lead point $&ref_e $&div_e $&charge_e"
alterparam lead=1.1n
reset
tran 2p 52n 0 5p
meas tran ref_g when v(ref)=$half rise=1 td=43n
meas tran div_g when v(div)=$half rise=1 td=43n
meas tran charge_g integ i(vout) from=43n to=51n
meas tran refin_fall when v(refin)=$half fall=1 td=43n
meas tran dump_min min v(xcp.dump) from=43n to=51n
meas tran dump_max max v(xcp.dump) from=43n to=51n
meas tran vbp_min min v(xcp.vbp) from=43n to=51n
meas tran vbp_max max v(xcp.vbp) from=43n to=51n
echo "pump_lead point $&ref_g $&div_g $&charge_g"
echo "pump_lead figure refin_fall $&refin_fall"
echo "pump_lead figure ref_rise $&ref_g"
echo "pump_lead figure dump_min $&dump_min"
echo "pump_lead figure dump_max $&dump_max"
echo "pump_lead figure vbp_min $&vbp_min"
echo "pump_lead figure vbp_max $&vbp_max"
.endc
.end
