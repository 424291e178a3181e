.subckt txwire a b vss
.ends
