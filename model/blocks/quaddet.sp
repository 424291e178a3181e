* Behavioural stand-in for the quadrature detector. With sel low it reports the sign of the I by Q
* product (zero in exact quadrature), inverted while chop is high. With sel high it compares vtune with
* vhigh while chop is high and with vlow while chop is low. The output is low while en is low.
.subckt quaddet i ib q qb vtune vlow vhigh clk chop sel en out vdd vss
bprod prod vss v = (v(i) - v(ib)) * (v(q) - v(qb))
rprod prod avg 10k
cprod avg vss 10p
bout out vss v = v(vdd, vss) * (v(en, vss) > 0.5 * v(vdd, vss)) *
+ ((v(sel, vss) > 0.5 * v(vdd, vss)) ? (v(chop, vss) > 0.5 * v(vdd, vss) ? v(vtune) > v(vhigh) : v(vtune) > v(vlow))
+ : ((v(chop, vss) > 0.5 * v(vdd, vss)) ? v(avg) < 0 : v(avg) > 0))
rclk clk vss 1g
.ends
