* leaf cells of the divider and its load
.subckt cmldiv ckp ckn ibias ip in qp qn vdd vss
.ends cmldiv
.subckt clkbuf inp inn en_in clear_n out en_out gated vdd vss
.ends clkbuf
.subckt treeload in vdd vss
.ends treeload
.subckt tspc clk q qb vdd vss
.ends tspc
