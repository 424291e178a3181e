* Behavioural stand-in for the reference buffer: a sharp limiter at vdd/2 with no delay.
.subckt refbuf in out vdd vss
bout out vss v = 0.5 * v(vdd, vss) * (1 + tanh(40 * (v(in, vss) - 0.5 * v(vdd, vss))))
.ends
