* Estimated parasitics of the 500 um Metal4 run, so plain R and C are used
* for the wire itself and for the transmitter input at the far end.
.subckt txwire a b vss

* WIRE 0.63 ohm/um 0.17 fF/um
r1 a n1 63
c1 n1 vss 17f
r2 n1 n2 63
c2 n2 vss 17f
r3 n2 n3 63
c3 n3 vss 17f
r4 n3 n4 63
c4 n4 vss 17f
r5 n4 b 63
c5 b vss 17f

* TRANSMITTER INPUT
cload b vss 20f
.ends
