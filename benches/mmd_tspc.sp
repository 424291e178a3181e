mmd bench: first TSPC cell toggling
.include header.spice
.include blocks/div23_tspc.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CASE
* tspc_case.spice holds fck, modin and pbit for this run.
.include tspc_case.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* A 50 ps edge square through a standard-cell buffer, close to the cml2cmos output stage.
vck cks 0 pulse(0 {vdd} 0 50p 50p {0.5/fck-50p} {1/fck})
xdrv ck cks vdd 0 sg13g2_buf_2
vmod modin 0 {modin*vdd}
vp p 0 {pbit*vdd}

* CELL UNDER TEST AND ITS NEXT CELL
xcell ck modin p fo modout vdd 0 div23_tspc
xnext fo 0 0 fo2 mod2 vdd 0 div23_tspc
cmod modout 0 5f

.option method=trap
.tran {0.02/fck} {40/fck} 0 {0.02/fck}
.control
set wr_singlescale
set wr_vecnames
run
wrdata tspc.txt v(fo) v(ck)
.endc
.end
