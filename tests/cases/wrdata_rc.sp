rc wrdata check
.include header.spice

vin in 0 sin(0 {vdd/2} 100meg)
r1 in out 1k
c1 out 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 100p 40n 0 100p
wrdata rc.txt v(in) v(out) i(vin)
meas tran vpeak max v(out) from=20n to=40n
.endc
.end
