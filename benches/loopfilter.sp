loopfilter impedance, vtune transfer and hold switch
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/bias.sp
.include blocks/loopfilter.sp

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrun run 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 {vdd}
vicp2 icp2 0 {vdd}
vicp3 icp3 0 0
vamp0 amp0 0 0
vamp1 amp1 0 0
vamp2 amp2 0 0
vamp3 amp3 0 {vdd}
xbias vdd 0 en run trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 amp0 amp1 amp2 amp3 vb2 vb3 vmid vlow
+ vhigh icp itail iqbuf idiv idum bias
xlt itail itail 0 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlq iqbuf iqbuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xld idiv idiv 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xlu idum idum 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=1p ad=1p ps=12u pd=12u
xlc icp icp 0 0 sg13_lv_nmos w=12u l=1u ng=10 as=2.3p ad=2.3p ps=26u pd=26u

* FILTER
* cvar stands for the oscillator's C(vtune) at mid-window, 2.05 pF at tt.
iin 0 in dc 0 ac 1
vhold hold 0 0
xlf in vtune hold vmid 0 loopfilter
cvar vtune 0 2.05p

* SWITCH COPY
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

* HOLD OPEN AT THE WINDOW ENDS
op
let leak_low = -i(vtune)
echo "loopfilter figure leak_at_low_a $&leak_low"
let high = v(vdd) - 0.3
alter vtune dc = $&high
op
let leak_high = -i(vtune)
echo "loopfilter figure leak_at_high_a $&leak_high"

* HOLD CLOSED, 10 MV EITHER SIDE OF VMID
* vmid is read from the bias block each time, because the switch current moves it through the string.
let closed = v(vdd)
alter vhold2 dc = $&closed
let above = v(vmid) + 0.01
alter vtune dc = $&above
op
let ron_above = (v(vtune2) - v(vmid)) / -i(vtune)
echo "loopfilter figure hold_above_ohm $&ron_above"
let below = v(vmid) - 0.01
alter vtune dc = $&below
op
let ron_below = (v(vtune2) - v(vmid)) / -i(vtune)
echo "loopfilter figure hold_below_ohm $&ron_below"
let vmid_now = v(vmid)
echo "loopfilter figure vmid_v $&vmid_now"
.endc
.end
