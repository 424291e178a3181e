* The quadrature oscillator with its two coils, included by decks and never listed as a cell.
.subckt qvco ip in qp qn vtune band0 band1 band2 vb2 vb3 seq byp itail amphi vdd vss
xcore ip in qp qn lip lin lqp lqn ctapi ctapq vtune band0 band1 band2 vb2 vb3 seq byp itail amphi vdd vss qvco_core
xcoil_i lip lin ctapi coil
xcoil_q lqp lqn ctapq coil
.ends
