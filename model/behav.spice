* Behavioural PFD and charge pump

* Delays run from each input's mid-supply crossing to the mid-supply crossing
* of the pump switch drive, as the transistor PFD is measured.
.subckt pfd_behav ref fb up upb dn dnb pe_wide vdd vss
+ ref_delay=640p fb_delay=460p reset_width=155p lag_threshold=180p lead_threshold=70p

* sense clocks
Ain [ref fb] [sref sfb] pfd_sense
.model pfd_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aone one pfd_one
.model pfd_one d_pullup(load=0)

* input paths, less the sense, flop and drive delays
Aref_path sref dref pfd_ref_path
.model pfd_ref_path d_buffer(rise_delay={ref_delay - 17p} fall_delay={ref_delay - 17p})
Afb_path sfb dfb pfd_fb_path
.model pfd_fb_path d_buffer(rise_delay={fb_delay - 17p} fall_delay={fb_delay - 17p})

* tri-state core with delayed reset
Aup one dref NULL reset qup qupb pfd_flop
Adn one dfb NULL reset qdn qdnb pfd_flop
Areset [qup qdn] reset pfd_reset
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model pfd_reset d_and(rise_delay={reset_width - 1p} fall_delay=1p)

* wide-error flag: a pulse still high past its threshold plus the reset width
Await_ref dref dref_late pfd_wait_ref
.model pfd_wait_ref d_buffer(rise_delay={lag_threshold + reset_width} fall_delay={lag_threshold + reset_width})
Await_fb dfb dfb_late pfd_wait_fb
.model pfd_wait_fb d_buffer(rise_delay={lead_threshold + reset_width} fall_delay={lead_threshold + reset_width})
Asample_up qup dref_late NULL NULL late_up late_upb pfd_flop
Asample_dn qdn dfb_late NULL NULL late_dn late_dnb pfd_flop
Awide [late_up late_dn] wide pfd_or
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
Aretime wide sref NULL NULL flag flagb pfd_flop

* drive outputs
Aout [qup qupb qdn qdnb flag] [up upb dn dnb pe_wide] pfd_drive
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.ends pfd_behav

* Currents are the measured ones at vcentre and trim 4, with a linear slope
* over vtune and a knee at either rail for the output's compliance.
.subckt cp_behav up upb dn dnb en force vmid trim0 trim1 trim2 vtune vdd vss
+ i_up=320u i_dn=320u slope_up=0 slope_dn=0 trim_step=0.125 vcentre=0.9 vknee=0.15 ron=400

* decode controls
Bbit0 bit0 vss V = 0.5*(1 + tanh((V(trim0, vss) - 0.5*V(vdd, vss))/0.05))
Bbit1 bit1 vss V = 0.5*(1 + tanh((V(trim1, vss) - 0.5*V(vdd, vss))/0.05))
Bbit2 bit2 vss V = 0.5*(1 + tanh((V(trim2, vss) - 0.5*V(vdd, vss))/0.05))
Bhold hold vss V = 0.5*(1 + tanh((V(force, vss) - 0.5*V(vdd, vss))/0.05))
Brun run vss V = 0.5*(1 + tanh((V(en, vss) - 0.5*V(vdd, vss))/0.05))*(1 - V(hold, vss))
Bsink sink vss V = 0.5*(1 + tanh((V(up, vss) - V(upb, vss))/0.1))
Bsource source vss V = 0.5*(1 + tanh((V(dn, vss) - V(dnb, vss))/0.1))
Bscale scale vss V = 1 + trim_step*(V(bit0, vss) + 2*V(bit1, vss) + 4*V(bit2, vss) - 4)

* pump current, up sinks from vtune
Bpump vtune vss I = V(scale, vss)*V(run, vss)
+ *(V(sink, vss)*i_up*(1 + slope_up*(V(vtune, vss) - vcentre))*tanh(max(V(vtune, vss), 0)/vknee)
+ - V(source, vss)*i_dn*(1 + slope_dn*(V(vtune, vss) - vcentre))*tanh(max(V(vdd, vtune), 0)/vknee))

* force switch to vmid
Bforce vtune vmid I = V(hold, vss)*V(vtune, vmid)/ron
.ends cp_behav

* vtune's load besides the filter, fitted to the pump output and VCO input
.subckt vtune_load vtune vss shunt=1.2p series_r=2k series_c=0.5p leak=1e-12
Cshunt vtune vss {shunt}
Rseries vtune inner {max(series_r, 1e-3)}
Cseries inner vss {max(series_c, 1e-18)}
Rleak vtune vss {1/max(leak, 1e-15)}
.ends vtune_load
