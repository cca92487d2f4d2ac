* Behavioural PFD and charge pump

.subckt pfd_behav ref fb up upb dn dnb pe_wide vdd vss
+ reset_delay=170p sample_delay=400p

* sense clocks
Ain [ref fb] [dref dfb] pfd_sense
.model pfd_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aone one pfd_one
.model pfd_one d_pullup(load=0)

* tri-state core with delayed reset
Aup one dref NULL reset qup qupb pfd_flop
Adn one dfb NULL reset qdn qdnb pfd_flop
Areset [qup qdn] reset pfd_reset
.model pfd_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model pfd_reset d_and(rise_delay={reset_delay} fall_delay=20p)

* wide-error flag, sampled after each edge and retimed to ref
Await_ref dref dref_late pfd_wait
Await_fb dfb dfb_late pfd_wait
.model pfd_wait d_buffer(rise_delay={sample_delay} fall_delay={sample_delay})
Asample_up qup dref_late NULL NULL late_up late_upb pfd_flop
Asample_dn qdn dfb_late NULL NULL late_dn late_dnb pfd_flop
Awide [late_up late_dn] wide pfd_or
.model pfd_or d_or(rise_delay=20p fall_delay=20p)
Aretime wide dref NULL NULL flag flagb pfd_flop

* drive outputs
Aout [qup qupb qdn qdnb flag] [up upb dn dnb pe_wide] pfd_drive
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.ends pfd_behav

.subckt cp_behav up upb dn dnb en force vmid iref trim0 trim1 trim2 vtune vdd vss
+ vknee=0.15 ron=1k

* reference input as a square-law diode, 0.6 V at 40 uA
Vsense iref diode 0
Bdiode diode vss I = 40u*pow(max(V(diode, vss) - 0.2, 0)/0.4, 2) + 1n*V(diode, vss)

* decode controls
Bbit0 bit0 vss V = 0.5*(1 + tanh((V(trim0, vss) - 0.5*V(vdd, vss))/0.05))
Bbit1 bit1 vss V = 0.5*(1 + tanh((V(trim1, vss) - 0.5*V(vdd, vss))/0.05))
Bbit2 bit2 vss V = 0.5*(1 + tanh((V(trim2, vss) - 0.5*V(vdd, vss))/0.05))
Bhold hold vss V = 0.5*(1 + tanh((V(force, vss) - 0.5*V(vdd, vss))/0.05))
Brun run vss V = 0.5*(1 + tanh((V(en, vss) - 0.5*V(vdd, vss))/0.05))*(1 - V(hold, vss))
Bsink sink vss V = 0.5*(1 + tanh((V(up, vss) - V(upb, vss))/0.1))
Bsource source vss V = 0.5*(1 + tanh((V(dn, vss) - V(dnb, vss))/0.1))

* pump current, up sinks from vtune
Bpump vtune vss I = i(Vsense)*(4 + V(bit0, vss) + 2*V(bit1, vss) + 4*V(bit2, vss))*V(run, vss)
+ *(V(sink, vss)*tanh(max(V(vtune, vss), 0)/vknee) - V(source, vss)*tanh(max(V(vdd, vtune), 0)/vknee))

* force switch to vmid
Bforce vtune vmid I = V(hold, vss)*V(vtune, vmid)/ron
.ends cp_behav

* Oscillator input network, the varactor feed of ip/vco.spice
.subckt vco_input vtune vss
XRfeed vtune vlocal vss sky130_fd_pr__res_high_po_1p41 l=8
XClocal vlocal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends vco_input
