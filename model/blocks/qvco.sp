* Behavioural stand-in for the qvco: the Verilog-A oscillator of model/vco.va.
* Its phase starts to run at start, so a deck needs no uic and the operating point holds I at its peak.
* The deck defines bqs_vco_model, with the parameters fitted at its corner or the file's defaults.
.subckt qvco ip in qp qn vtune band0 band1 band2 vb2 vb3 itail vdd vss start=0.1n
vrun run vss pwl(0 0 {start} 0 {start + 20p} {vdd})
nosc ip in qp qn vtune band0 band1 band2 run phase vdd vss bqs_vco_model

* BIAS INPUT LOADS
rtail itail vss 5k
rb2 vb2 vss 1g
rb3 vb3 vss 1g
.ends
