bitquadsynth behavioural loop
* Written into the run folder by bqs.model_loop, which fills the fields marked with a dollar sign.
.include header.spice
${includes}
.include blocks/txwire.sp

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
${enable}
vhold hold 0 0
vband0 band0 0 ${band0}
vband1 band1 0 ${band1}
vband2 band2 0 ${band2}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
vdet_en det_en 0 0
vclk det_clk 0 0
vchop chop 0 0
vsel sel 0 0

* REFERENCE
${reference}
rref ref_source ref_in 50
xrefbuf ref_in ref vdd 0 refbuf

* LOOP
xpfd ref div pfd_en up upb dn dnb refloss vdd 0 pfd
xchargepump up upb dn dnb iref_cp cp vdd 0 chargepump ${pump}
xloopfilter cp vtune hold vmid 0 loopfilter
xqvco ip in qp qn vtune band0 band1 band2 vb2 vb3 itail vdd 0 qvco start=${start}
${oscillator}
xmmd ip in qp qn p0 p1 p2 p3 div idiv vdd 0 mmd ${divider}

* MODULATOR
${modulator}

* BIAS, BUFFERS AND DETECTOR
xbias vdd 0 bias_en trim0 trim1 trim2 trim3 trim4 0 vdd vdd 0 vb2 vb3 vmid vlow vhigh iref_cp itail iqbuf idiv idum bias
* The dummy CML cell on the Q core is not modelled, so its bias current goes into a stand-in load.
rdummy_load idum 0 6k
xquadbuf ip in qp qn oip oin oqp oqn iqbuf vdd 0 quadbuf
xwire_ip oip tip 0 txwire
xwire_in oin tin 0 txwire
xwire_qp oqp tqp 0 txwire
xwire_qn oqn tqn 0 txwire
xquaddet ip in qp qn vtune vlow vhigh det_clk chop sel det_en det_out vdd 0 quaddet

* START
* The operating point holds the filter at the preset vtune, and the oscillator starts from it.
.ic v(cp)=${vtune} v(xloopfilter.n1)=${vtune} v(vtune)=${vtune}

.option method=trap
.control
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ip) v(in) v(ref) v(div) v(vtune) v(up) v(dn)
.endc
.end
