loopfilter impedance, vtune transfer and hold leakage
.include header.spice
.include blocks/loopfilter.sp

vsup vdd 0 {vdd}
vmid vmid 0 {0.5 * vdd}
vhold hold 0 0
iin 0 in dc 0 ac 1
xlf in vtune hold vmid 0 loopfilter

* second copy with vtune forced, for the switch
vtune vtune2 0 0.3
vhold2 hold2 0 0
xlf2 in2 vtune2 hold2 vmid 0 loopfilter

.control
* 1 A ac into in: v(in) is the impedance and v(vtune)/v(in) the R3 C3 pole
op
ac dec 50 1k 1g
let zin = mag(v(in))
let hpole = mag(v(vtune)/v(in))
meas ac zin_1mhz find zin at=1meg
meas ac zin_10khz find zin at=10k
meas ac zin_100mhz find zin at=100meg
meas ac pole_hz when hpole=0.7071068 fall=1
echo "loopfilter figure zin_1mhz_ohm $&zin_1mhz"
echo "loopfilter figure zin_10khz_ohm $&zin_10khz"
echo "loopfilter figure zin_100mhz_ohm $&zin_100mhz"
echo "loopfilter figure r3c3_pole_hz $&pole_hz"

* hold open, vtune at the window ends; then hold closed 10 mV off vmid
op
let leak_low = -i(vtune)
echo "loopfilter figure leak_at_0v3_a $&leak_low"
alter vtune dc=0.9
op
let leak_high = -i(vtune)
echo "loopfilter figure leak_at_0v9_a $&leak_high"
alter vhold2 dc=1.2
alter vtune dc=0.61
op
let ron = -0.01 / i(vtune)
echo "loopfilter figure hold_on_ohm $&ron"
.endc
.end
