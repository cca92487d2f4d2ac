* no end
.subckt top in vdd vss
Xa in vdd vss stage
