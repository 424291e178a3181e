* Pi model of the 2 nH differential centre-tapped coil. The kit has no inductor
* model, so plain R, L and C (with the mutual coupling of the two halves) stand in for it.
.subckt coil a b ct

* SERIES BRANCH
* Metal resistance follows the temperature: tc1 per K from the 27 C nominal.
la a na 0.667n              ; 2 nH differential with k = 0.5
ra na ct 1.85 tc1=3.9e-3    ; Q of 10 at 3 GHz with the shunt loss
lb nb b 0.667n             ; dot at the centre-tap side
rb ct nb 1.85 tc1=3.9e-3
kab la lb 0.5

* SHUNT BRANCHES
csa a sa 40f                ; oxide under the winding
rsa sa 0 100                ; substrate
csb b sb 40f
rsb sb 0 100
.ends
