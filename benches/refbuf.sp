refbuf with square and sine inputs from 50 ohm
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp

vsup vdd 0 {vdd}
vdiv div 0 0

* SQUARE
vsq srcsq 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
rsq srcsq insq 50
xbufsq insq refsq vdd 0 refbuf
cwiresq refsq 0 20f
xcellnsq cnsq refsq 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xcellpsq cnsq refsq vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u
ccellsq cnsq 0 2f
xpfdsq refsq div vdd upsq upbsq dnsq dnbsq reflosssq vdd 0 pfd

* SINE, 0.3 VPP AT THE SOURCE
vsine srcsine 0 sin(0 0.15 125meg 1n)
rsine srcsine insine 50
xbufsine insine refsine vdd 0 refbuf
cwiresine refsine 0 20f
xcellnsine cnsine refsine 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xcellpsine cnsine refsine vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u
ccellsine cnsine 0 2f
xpfdsine refsine div vdd upsine upbsine dnsine dnbsine reflosssine vdd 0 pfd

.option method=trap
.control
* cycles 20 and 21, after the coupling has settled
tran 2p 184n 0 5p
let vmid = 0.5 * v(vdd)[0]
let vlow = 0.2 * v(vdd)[0]
let vhigh = 0.8 * v(vdd)[0]
set half = "$&vmid"
set low = "$&vlow"
set high = "$&vhigh"
meas tran supply_ua avg i(vsup) from=160n to=176n
echo "refbuf figure supply_both $&supply_ua"
meas tran in_fall_sq when v(insq)=$half fall=1 td=160n
meas tran rise_sq when v(refsq)=$half rise=1 td=160n
meas tran fall_sq when v(refsq)=$half fall=1 td=160n
meas tran next_rise_sq when v(refsq)=$half rise=2 td=160n
meas tran t20_sq when v(refsq)=$low rise=1 td=160n
meas tran t80_sq when v(refsq)=$high rise=1 td=160n
meas tran f80_sq when v(refsq)=$high fall=1 td=160n
meas tran f20_sq when v(refsq)=$low fall=1 td=160n
echo "refbuf figure in_fall_sq $&in_fall_sq"
echo "refbuf figure rise_sq $&rise_sq"
echo "refbuf figure fall_sq $&fall_sq"
echo "refbuf figure next_rise_sq $&next_rise_sq"
echo "refbuf figure t20_sq $&t20_sq"
echo "refbuf figure t80_sq $&t80_sq"
echo "refbuf figure f80_sq $&f80_sq"
echo "refbuf figure f20_sq $&f20_sq"
meas tran in_fall_sine when v(insine)=0 fall=1 td=160n
meas tran rise_sine when v(refsine)=$half rise=1 td=160n
meas tran fall_sine when v(refsine)=$half fall=1 td=160n
meas tran next_rise_sine when v(refsine)=$half rise=2 td=160n
meas tran t20_sine when v(refsine)=$low rise=1 td=160n
meas tran t80_sine when v(refsine)=$high rise=1 td=160n
meas tran f80_sine when v(refsine)=$high fall=1 td=160n
meas tran f20_sine when v(refsine)=$low fall=1 td=160n
echo "refbuf figure in_fall_sine $&in_fall_sine"
echo "refbuf figure rise_sine $&rise_sine"
echo "refbuf figure fall_sine $&fall_sine"
echo "refbuf figure next_rise_sine $&next_rise_sine"
echo "refbuf figure t20_sine $&t20_sine"
echo "refbuf figure t80_sine $&t80_sine"
echo "refbuf figure f80_sine $&f80_sine"
echo "refbuf figure f20_sine $&f20_sine"
.endc
.end
