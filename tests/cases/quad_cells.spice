* drawn cells
.subckt cmldiv ckp ckn ibias ip in qp qn vdd vss
.ends cmldiv
.SUBCKT clkbuf inp inn en_in clear_n out en_out gated vdd vss
.ends clkbuf
