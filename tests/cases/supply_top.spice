* two-block top level

.subckt top in out en vdd vss
* blocks
Xfirst in mid en vdd vss stage
Xsecond mid out vdd
+ vdd vss stage
Xpassive out vss filter
Cdecap vdd vss 1p
Cw mid vss 10f
.ends top
