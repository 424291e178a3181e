chargepump DC sweep of out with static up and dn, iref from the bias block
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/bias.sp
.include blocks/chargepump.sp

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrun run 0 {vdd}
vt4 t4 0 {vdd}
va1 a1 0 {vdd}
vi0 c0 0 0
vi1 c1 0 0
vi2 c2 0 0
vi3 c3 0 0
xbias vdd 0 en run 0 0 0 0 t4 c0 c1 c2 c3 0 a1 0 0 vb2 vb3 vmid vlow vhigh iref_cp itail iqbuf idiv idum bias
vmt itail 0 0
vmq iqbuf 0 0
vmd idiv 0 0
vmu idum 0 0
cw_iref_cp iref_cp 0 10f

* PUMP
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 0.6
xcp up upb dn dnb iref_cp out vdd 0 chargepump

* REPLICA FORCING
rforce xcp.rpn force 1e12
vforce force 0 0.6

* R1
* The loop filter's R1 (4.7 kohm, rppd w 2 um) for Icp R1 at the corner
ir1 0 r1 100u
xr1 r1 0 0 rppd w=2u l=36.1u b=0

.control
* i(vout) is the current the pump sends out of its out port, read idle, with up on and with dn on
op
let supply = v(vdd)
set supply_value = $&supply
let top = supply - 0.3
set top_value = $&top
let r1_ohm = v(r1)/100u
echo "chargepump_dc figure vdd_v $&supply" > chargepump_dc_figures.txt
echo "chargepump_dc figure r1_ohm $&r1_ohm" >> chargepump_dc_figures.txt

* WINDOW SWEEPS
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
  dc vout 0.3 $top_value 0.01
  wrdata chargepump_dc_idle_c{$code}.txt i(vout)
  alter vup dc = $supply_value
  alter vupb dc = 0
  dc vout 0.3 $top_value 0.01
  wrdata chargepump_dc_up_c{$code}.txt i(vout)
  alter vup dc = 0
  alter vupb dc = $supply_value
  alter vdn dc = $supply_value
  alter vdnb dc = 0
  dc vout 0.3 $top_value 0.01
  wrdata chargepump_dc_dn_c{$code}.txt i(vout)
  alter vdn dc = 0
  alter vdnb dc = $supply_value
end

* AMPLIFIER SWING
* rforce ties the replica node to vforce, 0.1 V either side of out at mid-window and code 15, which drives the
* replica amplifier to both ends of its output range
alter vi0 dc = $supply_value
alter vi1 dc = $supply_value
alter vi2 dc = $supply_value
alter vi3 dc = $supply_value
let middle = $supply_value/2
alter vout dc = $&middle
let force = $supply_value/2 + 0.1
alter vforce dc = $&force
alter rforce = 1
op
let vbp_high = v(xcp.vbp)
echo "chargepump_dc figure vbp_high_v $&vbp_high" >> chargepump_dc_figures.txt
let force = $supply_value/2 - 0.1
alter vforce dc = $&force
op
let vbp_low = v(xcp.vbp)
echo "chargepump_dc figure vbp_low_v $&vbp_low" >> chargepump_dc_figures.txt
alter rforce = 1e12

* CODE SWEEP
* out at mid-window, one line a code: code, then the idle, up and dn currents
echo "" > chargepump_dc_codes.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  let idle = i(vout)
  set idle_value = $&idle
  alter vup dc = $supply_value
  alter vupb dc = 0
  op
  let i_up = i(vout)
  set up_value = $&i_up
  alter vup dc = 0
  alter vupb dc = $supply_value
  alter vdn dc = $supply_value
  alter vdnb dc = 0
  op
  let i_dn = i(vout)
  set dn_value = $&i_dn
  alter vdn dc = 0
  alter vdnb dc = $supply_value
  echo "$code $idle_value $up_value $dn_value" >> chargepump_dc_codes.txt
end

* SUPPLY
* code 6 at 0.95, 1 and 1.05 times the corner's supply, out at mid-window, R1 read at each
alter vi0 dc = 0
alter vi1 dc = $supply_value
alter vi2 dc = $supply_value
alter vi3 dc = 0
echo "" > chargepump_dc_supply.txt
foreach scale 0.95 1 1.05
  let rail = $scale*$supply_value
  set level_value = $&rail
  let middle = rail/2
  alter vsup dc = $level_value
  alter ven dc = $level_value
  alter vrun dc = $level_value
  alter vt4 dc = $level_value
  alter va1 dc = $level_value
  alter vi1 dc = $level_value
  alter vi2 dc = $level_value
  alter vupb dc = $level_value
  alter vdnb dc = $level_value
  alter vout dc = $&middle
  op
  let idle = i(vout)
  set idle_value = $&idle
  alter vup dc = $level_value
  alter vupb dc = 0
  op
  let i_up = i(vout)
  set up_value = $&i_up
  alter vup dc = 0
  alter vupb dc = $level_value
  alter vdn dc = $level_value
  alter vdnb dc = 0
  op
  let i_dn = i(vout)
  set dn_value = $&i_dn
  alter vdn dc = 0
  alter vdnb dc = $level_value
  let r1_ohm = v(r1)/100u
  echo "$level_value $idle_value $up_value $dn_value $&r1_ohm" >> chargepump_dc_supply.txt
end
.endc
.end
