* Behavioural stand-in for the qvco: the Verilog-A oscillator of model/vco.va.
.subckt qvco ip in qp qn vtune band0 band1 band2 vb2 vb3 itail vdd vss
nosc ip in qp qn vtune band0 band1 band2 phase vdd vss bqs_vco_model
.model bqs_vco_model bqs_vco

* BIAS INPUT LOADS
rtail itail vss 5k
rb2 vb2 vss 1g
rb3 vb3 vss 1g
.ends
