* Behavioural stand-in for the bias block: ideal references and currents, on while en is high.
.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 icp3 vb2 vb3 vmid vlow vhigh iref_cp itail iqbuf idiv idum

* VOLTAGES
bvmid vmid vss v = 0.5 * v(vdd, vss)
bvlow vlow vss v = 0.3
bvhigh vhigh vss v = v(vdd, vss) - 0.3
bvb3 vb3 vss v = 0.45
bcode code vss v = (v(trim0, vss) > 0.5 * v(vdd, vss)) + 2 * (v(trim1, vss) > 0.5 * v(vdd, vss))
+ + 4 * (v(trim2, vss) > 0.5 * v(vdd, vss)) + 8 * (v(trim3, vss) > 0.5 * v(vdd, vss))
+ + 16 * (v(trim4, vss) > 0.5 * v(vdd, vss))
bvb2 vb2 vss v = 0.45 + 2m * (v(code, vss) - 15.5)

* CURRENTS
bon on vss v = v(en, vss) > 0.5 * v(vdd, vss)
bicp vdd iref_cp i = 50u * v(on, vss)
bitail vdd itail i = 100u * v(on, vss)
biqbuf vdd iqbuf i = 120u * v(on, vss)
bidiv vdd idiv i = 130u * v(on, vss)
bidum vdd idum i = 130u * v(on, vss)
.ends
