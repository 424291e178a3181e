mash111 co-simulated through d_cosim, p outputs through dac_bridge and sg13g2_buf_1
.include header.spice
.include cosim.spice

* cosim.spice is written by bqs.mash into the run folder. It holds
* .param nint_word frac_code cycles, the stdcell netlist include and the d_cosim
* .model line with the absolute path of build/cosim/mash111.so.

.option method=trap
.csparam tstop={36n + cycles*8n + 2n}

* SUPPLY
* The rail has its own resistance and decoupling. Driven straight from an
* ideal source, the buffers' supply current fails to converge in the very
* short steps that XSPICE events force (timestep too small on vvdd#branch).
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 10p

* CLOCK AND RESET
* Rising edges at 4 ns + k 8 ns. Reset falls between the edges at 28 and
* 36 ns, so 36 ns is the first counting edge.
vclk clk_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rrst rst_src rst 50
aclk [clk rst] [clk_d rst_d] edge_in
.model edge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* NINT AND FRAC
.param nb4={floor(nint_word/16)-2*floor(nint_word/32)}
.param nb3={floor(nint_word/8)-2*floor(nint_word/16)}
.param nb2={floor(nint_word/4)-2*floor(nint_word/8)}
.param nb1={floor(nint_word/2)-2*floor(nint_word/4)}
.param nb0={floor(nint_word/1)-2*floor(nint_word/2)}
.param fb15={floor(frac_code/32768)-2*floor(frac_code/65536)}
.param fb14={floor(frac_code/16384)-2*floor(frac_code/32768)}
.param fb13={floor(frac_code/8192)-2*floor(frac_code/16384)}
.param fb12={floor(frac_code/4096)-2*floor(frac_code/8192)}
.param fb11={floor(frac_code/2048)-2*floor(frac_code/4096)}
.param fb10={floor(frac_code/1024)-2*floor(frac_code/2048)}
.param fb9={floor(frac_code/512)-2*floor(frac_code/1024)}
.param fb8={floor(frac_code/256)-2*floor(frac_code/512)}
.param fb7={floor(frac_code/128)-2*floor(frac_code/256)}
.param fb6={floor(frac_code/64)-2*floor(frac_code/128)}
.param fb5={floor(frac_code/32)-2*floor(frac_code/64)}
.param fb4={floor(frac_code/16)-2*floor(frac_code/32)}
.param fb3={floor(frac_code/8)-2*floor(frac_code/16)}
.param fb2={floor(frac_code/4)-2*floor(frac_code/8)}
.param fb1={floor(frac_code/2)-2*floor(frac_code/4)}
.param fb0={floor(frac_code/1)-2*floor(frac_code/2)}
vn4 na4 0 {vdd*nb4}
vn3 na3 0 {vdd*nb3}
vn2 na2 0 {vdd*nb2}
vn1 na1 0 {vdd*nb1}
vn0 na0 0 {vdd*nb0}
vf15 fa15 0 {vdd*fb15}
vf14 fa14 0 {vdd*fb14}
vf13 fa13 0 {vdd*fb13}
vf12 fa12 0 {vdd*fb12}
vf11 fa11 0 {vdd*fb11}
vf10 fa10 0 {vdd*fb10}
vf9 fa9 0 {vdd*fb9}
vf8 fa8 0 {vdd*fb8}
vf7 fa7 0 {vdd*fb7}
vf6 fa6 0 {vdd*fb6}
vf5 fa5 0 {vdd*fb5}
vf4 fa4 0 {vdd*fb4}
vf3 fa3 0 {vdd*fb3}
vf2 fa2 0 {vdd*fb2}
vf1 fa1 0 {vdd*fb1}
vf0 fa0 0 {vdd*fb0}
aword [na4 na3 na2 na1 na0 fa15 fa14 fa13 fa12 fa11 fa10 fa9 fa8 fa7 fa6 fa5 fa4 fa3 fa2 fa1 fa0]
+ [nd4 nd3 nd2 nd1 nd0 fd15 fd14 fd13 fd12 fd11 fd10 fd9 fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0] word_in
.model word_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* MODULATOR
amash [rst_d clk_d nd4 nd3 nd2 nd1 nd0 fd15 fd14 fd13 fd12 fd11 fd10 fd9 fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0]
+ [pd3 pd2 pd1 pd0] mash111_cosim

* P OUTPUTS
ap [pd3 pd2 pd1 pd0] [pa3 pa2 pa1 pa0] p_out
.model p_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
rp3 pa3 pin3 200
xbuf3 p3 pin3 vdd 0 sg13g2_buf_1
cl3 p3 0 5f
rp2 pa2 pin2 200
xbuf2 p2 pin2 vdd 0 sg13g2_buf_1
cl2 p2 0 5f
rp1 pa1 pin1 200
xbuf1 p1 pin1 vdd 0 sg13g2_buf_1
cl1 p1 0 5f
rp0 pa0 pin0 200
xbuf0 p0 pin0 vdd 0 sg13g2_buf_1
cl0 p0 0 5f

.control
tran 10p $&tstop 0 10p
wrdata mash111_cosim.txt v(p3) v(p2) v(p1) v(p0)
.endc
.end
