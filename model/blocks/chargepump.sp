* Behavioural stand-in for the charge pump: switched up and down currents and a constant sink.
* Each current fades to zero over the last 0.1 V before its rail, as a cascode running out of headroom.
.subckt chargepump up upb dn dnb iref out vdd vss icp=150u isink=15u
bupon upon vss v = min(max(v(up, vss) / v(vdd, vss), 0), 1)
bdnon dnon vss v = min(max(v(dn, vss) / v(vdd, vss), 0), 1)
btop top vss v = min(max((v(vdd, vss) - v(out, vss)) / 0.1, 0), 1)
bbottom bottom vss v = min(max(v(out, vss) / 0.1, 0), 1)
bpump vss out i = {icp} * (v(upon, vss) * v(top, vss) - v(dnon, vss) * v(bottom, vss)) - {isink} * v(bottom, vss)

* INPUT LOADS
riref iref vss 10k
rupb upb vss 1g
rdnb dnb vss 1g
.ends
