# PLL logic constraints

current_design pll_logic

# clocks
set period 10.0
create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name fb -period $period [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# fb is the divided VCO, which has no fixed phase to the reference; the
# crossings go through the Gray count and the handshake synchronisers
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register port, synchronous to the reference
set register_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -max 2.0 -clock ref_clk $register_inputs
set_input_delay -min 0.5 -clock ref_clk $register_inputs
set_output_delay -max 2.0 -clock ref_clk [get_ports {rdata[*]}]
set_output_delay -min 0.0 -clock ref_clk [get_ports {rdata[*]}]

# outputs to the analog blocks, launched on the reference
set analog_outputs [get_ports {bias_en vbp_bypass amp_en tail[*] band[*] trim[*] force pump_en out_en lock lol lor}]
set_output_delay -max 2.0 -clock ref_clk $analog_outputs
set_output_delay -min 0.0 -clock ref_clk $analog_outputs

# The reset and the status inputs switch at any time and are synchronised in
# the RTL, so they keep only a bound of half a period and no hold check.
set async_inputs [get_ports {rst_n pe_wide amp_ok gated}]
set_input_delay 0.0 -clock ref_clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
