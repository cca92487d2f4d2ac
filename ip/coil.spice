* Coil pi model

* Ideal L, R and C stand here because the PDK has no inductor model and the coil sits outside the cell.
* Series R gives Q = 10 at 3.2 GHz (2 pi 3.2 GHz 1.5 nH / 10).

.subckt coil lp ln vss
Lcoil lp mid 1.5n
Rcoil mid ln 3.016
Cpl lp vss 60f
Cpn ln vss 60f
.ends coil
