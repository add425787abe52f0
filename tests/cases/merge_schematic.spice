* Port order of the small core
.subckt core vdd vss in
+ out
.ends core
