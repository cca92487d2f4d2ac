* Prairie-Strobe PLL top level

.subckt pll ref_in clk0 clk90 clk180 clk270 lp ln ref fb pe_wide amp_ok gated
+ band0 band1 band2 tail0 tail1 tail2 tail3 trim0 trim1 trim2
+ bias_en amp_en pump_en force out_en vtune vdd vss

* reference and phase detector
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up upb dn dnb pe_wide vdd vss pfd

* pump and filter
Xcp up upb dn dnb pump_en force vmid iref trim0 trim1 trim2 vtune vdd vss cp
Xlf vtune vss lf

* oscillator, amplitude detector and bias
Xvco vtune band0 band1 band2 tail0 tail1 tail2 tail3 vbp vvar lp ln vdd vss vco
Xamp lp ln amp_en vth amp_ok vdd vss amp
Xbias bias_en vbp ibias iref vmid vvar vth vdd vss bias

* quadrature divider
Xcmldiv lp ln ibias ip in qp qn vdd vss cmldiv

* enable synchroniser and output gates
Xsync feed out_en bias_en en0 vdd vss ensync
Xclk0 ip in en0 bias_en clk0 en90 gated0 vdd vss clkbuf
Xclk90 qp qn en90 bias_en clk90 en180 gated90 vdd vss clkbuf
Xclk180 in ip en180 bias_en clk180 en270 gated180 vdd vss clkbuf
Xclk270 qn qp en270 bias_en clk270 en_last gated vdd vss clkbuf

* ungated divider feed on I and its dummy on Q
Xfeed ip in vdd vdd feed feed_en feed_gated vdd vss clkbuf
Xdummy qp qn vdd vdd dummy dummy_en dummy_gated vdd vss clkbuf
Xdummy_load dummy vdd vss treeload

* divider chain to the reference rate
Xtspc1 feed div2 div2b vdd vss tspc
Xtspc2 div2 div4 div4b vdd vss tspc
Xtspc3 div4 div8 div8b vdd vss tspc
Xtspc4 div8 fb fbb vdd vss tspc

* estimated wires between blocks, 10 fF each
Cw_ref ref vss 10f
Cw_fb fb vss 10f
Cw_up up vss 10f
Cw_upb upb vss 10f
Cw_dn dn vss 10f
Cw_dnb dnb vss 10f
Cw_vtune vtune vss 10f
Cw_vmid vmid vss 10f
Cw_iref iref vss 10f
Cw_ibias ibias vss 10f
Cw_vbp vbp vss 10f
Cw_vvar vvar vss 10f
Cw_vth vth vss 10f
Cw_ip ip vss 10f
Cw_in in vss 10f
Cw_qp qp vss 10f
Cw_qn qn vss 10f
Cw_feed feed vss 10f
Cw_div2 div2 vss 10f
Cw_div4 div4 vss 10f
Cw_div8 div8 vss 10f
Cw_pe pe_wide vss 10f
Cw_amp amp_ok vss 10f
Cw_en0 en0 vss 10f
Cw_en90 en90 vss 10f
Cw_en180 en180 vss 10f
Cw_en270 en270 vss 10f
.ends pll
