* Prairie-Strobe PLL top level

.subckt pll ref_in clk0 clk90 clk180 clk270 lp ln ref fb pe_wide amp_ok gated
+ band0 band1 band2 tail0 tail1 tail2 tail3 trim0 trim1 trim2
+ bias_en vbp_bypass amp_en pump_en force out_en vtune vdd vss

* reference and phase detector
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up upb dn dnb pe_wide vdd vss pfd

* pump and filter
Xcp up upb dn dnb pump_en force vmid iref trim0 trim1 trim2 vtune vdd vss cp
Xlf vtune vss lf

* oscillator, amplitude detector and bias
Xvco vtune band0 band1 band2 tail0 tail1 tail2 tail3 vbp vvar lp ln vdd vss vco
Xamp lp ln amp_en vth amp_ok vdd vss amp
Xbias bias_en vbp_bypass band0 band1 band2 vbp ibias iref vmid vvar vth vdd vss bias

* quadrature divider
Xcmldiv lp ln ibias ip in qp qn vdd vss cmldiv

* enable synchroniser and output gates
Xsync rail90 out_en bias_en ena enb clear_n vdd vss ensync
Xclk0 ip in ena bias_en clear_n clk0 rail0 gated0 vdd vss clkbuf
Xclk90 qp qn ena bias_en clear_n clk90 rail90 gated90 vdd vss clkbuf
Xclk180 in ip enb bias_en clear_n clk180 rail180 gated180 vdd vss clkbuf
Xclk270 qn qp enb bias_en clear_n clk270 rail270 gated vdd vss clkbuf

* ungated divider feed on I, and its dummy on Q with the gate held shut
* The dummy's input stages load the divider as the feed's do, while its NAND
* and driver stand still.
Xfeed ip in vdd bias_en vdd feed feed_rail feed_gated vdd vss clkbuf
Xdummy qp qn vss bias_en vss dummy dummy_rail dummy_gated vdd vss clkbuf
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
Cw_ena ena vss 10f
Cw_enb enb vss 10f
Cw_clear clear_n vss 10f
Cw_rail90 rail90 vss 10f
.ends pll
