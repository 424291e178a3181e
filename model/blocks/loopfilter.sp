* Behavioural stand-in for the loop filter: ideal R and C at the planned values.
.subckt loopfilter in vtune hold vmid vss
r1 in n1 6.8k
c1 n1 vss 130p
c2 in vss 5.5p
r3 in vtune 14.5k
c3 vtune vss 1p

* HOLD SWITCH
s1 vtune vmid hold vss swhold
.model swhold sw vt=0.6 vh=0.1 ron=1k roff=1e12
.ends
