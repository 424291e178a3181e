* Behavioural stand-in for the quadrature buffer: four limiters to CMOS levels.
.subckt quadbuf ip in qp qn oip oin oqp oqn ibias vdd vss
boip oip vss v = 0.5 * v(vdd, vss) * (1 + tanh((v(ip) - v(in)) / 0.05))
boin oin vss v = 0.5 * v(vdd, vss) * (1 - tanh((v(ip) - v(in)) / 0.05))
boqp oqp vss v = 0.5 * v(vdd, vss) * (1 + tanh((v(qp) - v(qn)) / 0.05))
boqn oqn vss v = 0.5 * v(vdd, vss) * (1 - tanh((v(qp) - v(qn)) / 0.05))
rbias ibias vss 5k
.ends
