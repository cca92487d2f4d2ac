#!/usr/bin/env tclsh
# Loop run on the phase-model oscillator

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib wave.tcl]
source [file join $here response.tcl]

namespace eval loop {
    # first reference edge, after a clearing pulse for the PFD's start state
    variable ref_start 5e-9
    variable here $::here
    variable options [dict create \
        -variant behav \
        -fref 100e6 \
        -offset 0.03 \
        -phase 0.3 \
        -stop 2e-6 \
        -step 5e-12 \
        -f0 3.2e9 \
        -kvco -122e6 \
        -kvco2 0 \
        -vmid 0.9 \
        -ndiv 32 \
        -edge_step {} \
        -icp 320e-6 \
        -refbuf {} \
        -pfd {} \
        -cp {} \
        -iref_length 129 \
        -osdi {} \
        -extra {} \
        -name loop]
}

# Return the compiled oscillator, building it in the run folder if needed
proc loop::osdi {dir path} {
    variable here
    if {$path ne ""} {
        if {![file readable $path]} {
            error "oscillator model $path is not readable"
        }
        return [file normalize $path]
    }
    set path [file join $dir vco_phase.osdi]
    puts "compiling vco_phase.va"
    exec openvaf [file join $here vco_phase.va] -o $path >& [file join $dir openvaf.log]
    return $path
}

# Return the oscillator's start phase that puts the first fb edge at the
# requested lag behind the first reference crossing
proc loop::start_phase {settings} {
    dict with settings {}
    set pi [expr {acos(-1)}]
    set ref_cross [expr {$loop::ref_start + 100e-12}]
    set target [expr {$ref_cross + ${-phase}/(2*$pi)/${-fref}}]
    set fvco [expr {${-f0} + ${-kvco}*${-offset} + ${-kvco2}*${-offset}*${-offset}}]
    set cycles [expr {-$fvco/${-ndiv}*$target}]
    return [expr {2*$pi*($cycles - floor($cycles))}]
}

# Return behav or transistor for one block
proc loop::choice {settings block} {
    set value [dict get $settings -$block]
    if {$value eq ""} {
        set value [dict get $settings -variant]
    }
    if {$value ni {behav transistor}} {
        error "unknown choice $value for $block (behav or transistor)"
    }
    return $value
}

# Return the bench lines for the chosen reference buffer, PFD, pump and filter
proc loop::blocks {settings root} {
    dict with settings {}
    set choice [dict create]
    foreach block {refbuf pfd cp} {
        dict set choice $block [loop::choice $settings $block]
    }

    set text "\n* reference through 50 ohm\n"
    if {[dict get $choice refbuf] eq "transistor"} {
        append text "Rsource ref_source ref_in 50\nXrefbuf ref_in ref vdd 0 refbuf\nCwref ref 0 10f\n"
    } else {
        append text "Rsource ref_source ref 50\n"
    }

    append text "\n* PFD\n"
    if {[dict get $choice pfd] eq "transistor"} {
        append text "Xpfd ref fb up upb dn dnb pe_wide vdd 0 pfd\n"
        append text "Cwfb fb 0 10f\nCwup up 0 10f\nCwupb upb 0 10f\nCwdn dn 0 10f\nCwdnb dnb 0 10f\n"
    } else {
        append text "Xpfd ref fb up upb dn dnb pe_wide vdd 0 pfd_behav\n"
    }

    append text "\n* pump into the filter\n"
    if {[dict get $choice cp] eq "transistor"} {
        append text "Xcp up upb dn dnb pump_en force vmid iref trim0 trim1 trim2 vtune vdd 0 cp\n"
    } else {
        append text "Xcp up upb dn dnb pump_en force vmid trim0 trim1 trim2 vtune vdd 0 cp_behav i_up=${-icp} i_dn=${-icp}\n"
    }
    append text "Xlf vtune 0 lf\n"

    # Take the pump reference from the bias block once it is there
    if {[dict get $choice cp] eq "transistor" && [file exists [file join $root ip bias.spice]]} {
        append text "\n* bias block for the pump reference and vmid\n"
        append text "Xbias en vbp ibias iref vmid vvar vth vdd 0 bias\n"
    } else {
        append text "\n* pump reference, about 40 uA from a poly resistor, and vmid\n"
        append text "XRiref vdd iref 0 sky130_fd_pr__res_high_po_1p41 l=${-iref_length}\n"
        append text "Vmid vmid 0 {vdd/2}\n"
    }
    return $text
}

# Write the transient deck
proc loop::deck {dir settings} {
    dict with settings {}
    set root [file normalize [file join $loop::here ..]]
    set period [expr {1.0/${-fref}}]
    set high [expr {$period/2 - 200e-12}]
    set start [expr {${-vmid} + ${-offset}}]
    set phase0 [loop::start_phase $settings]

    # Enable the pump once the first reference and fb edges have set the PFD
    # in step. The clearing pulse ahead of them takes the PFD out of any dn
    # state that it found in the operating point.
    set enable [expr {$loop::ref_start + $period / 2}]

    # Bound the step at fb edges only when every block is behavioural. With
    # transistors in the deck, the bound ends in "timestep too small" at the
    # next source or XSPICE breakpoint.
    set edge_step ${-edge_step}
    if {$edge_step eq ""} {
        set edge_step 0
        if {[loop::choice $settings pfd] eq "behav" && [loop::choice $settings cp] eq "behav"} {
            set edge_step 0.5e-12
        }
    }

    set text "* Loop with the phase-model oscillator\n"
    append text ".control\npre_osdi [loop::osdi $dir ${-osdi}]\n.endc\n"
    append text ".include [spice::header]\n"
    append text ".include [spice::netlist $dir]\n"
    append text ".include [file join $root model behav.spice]\n"
    foreach extra ${-extra} {
        append text ".include [file normalize $extra]\n"
    }
    append text "
* oscillator, one band in use
.model oscillator vco_phase f0_0=${-f0} kvco_0=${-kvco} kvco2_0=${-kvco2} vcentre=${-vmid} ndiv=${-ndiv} phase0=$phase0 edge_step=$edge_step
Nvco vtune 0 0 0 0 0 0 0 0 fb vp vn amp_ok vdd 0 oscillator
Xinput vtune 0 vco_input

* supply and static controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpump pump_en 0 pwl(0 0 $enable 0 [expr {$enable + 100e-12}] {vdd})
Vforce force 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {vdd}

* reference
Vref ref_source ref_clear pulse(0 {vdd} $loop::ref_start 200p 200p $high $period)
Vclear ref_clear 0 pwl(0 0 1n 0 1.2n {vdd} 3.2n {vdd} 3.4n 0)
[loop::blocks $settings $root]
.ic v(vtune)=$start

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran ${-step} ${-stop} 0 ${-step}
rusage time
wrdata ${-name}.data v(ref) v(fb) v(vtune) v(vp)
.endc
.end
"
    return [spice::write [file join $dir ${-name}.spice] $text]
}

# Write the phase-domain AC deck with the real filter
proc loop::ac_deck {dir settings} {
    dict with settings {}
    set pi [expr {acos(-1)}]
    set detector [expr {${-icp}/(2*$pi)}]
    set gain [expr {2*$pi*${-kvco}/${-ndiv}}]
    set text "* Loop phase transfer
.include [spice::header]
.include [spice::netlist $dir]

* reference phase
Vphase ref_phase 0 dc 0 ac 1

* detector and pump, sinking while fb lags
Gpump vtune 0 ref_phase fb_phase $detector
Xlf vtune 0 lf
Rleak vtune 0 1e12

* oscillator and divider as an integrator of vtune
Gvco 0 fb_phase vtune 0 $gain
Cphase fb_phase 0 1
Rphase fb_phase 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 1e4 1e9
let gain_db = vdb(fb_phase)
wrdata ${-name}_ac.data gain_db
.endc
.end
"
    return [spice::write [file join $dir ${-name}_ac.spice] $text]
}

# Run both decks and print the results
proc loop::main {argv} {
    variable options
    set settings $options
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key (have [dict keys $options])"
        }
        dict set settings $key $value
    }
    set dir [spice::rundir]
    set name [dict get $settings -name]

    puts "running the phase-domain AC analysis"
    set deck [loop::ac_deck $dir $settings]
    spice::run $deck [file join $dir ${name}_ac.log]
    set table [wave::read [file join $dir ${name}_ac.data] frequency]
    lassign [response::bandwidth [wave::column $table frequency] [wave::column $table gain_db]] corner peaking

    puts "running the [dict get $settings -variant] loop for [dict get $settings -stop] s"
    set deck [loop::deck $dir $settings]
    set log [spice::run $deck [file join $dir $name.log]]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]} {
        error "no analysis time in [file join $dir $name.log]"
    }

    puts "measuring phase error"
    set table [wave::read [file join $dir $name.data]]
    set times [wave::column $table time]
    set half [expr {0.5 * [wave::worst [wave::column $table v(fb)] max]}]
    set ref_edges [wave::crossings $times [wave::column $table v(ref)] $half rise]
    set fb_edges [wave::crossings $times [wave::column $table v(fb)] $half rise]
    set vco_edges [wave::crossings $times [wave::column $table v(vp)] $half rise]
    set stop [lindex $times end]
    set ref_edges [lmap edge $ref_edges {expr {$edge < $stop - 0.5/[dict get $settings -fref] ? $edge : [continue]}}]
    set errors [wave::phase_errors $ref_edges $fb_edges]
    set values [dict get $errors values]
    set result [wave::locked $ref_edges $fb_edges $vco_edges -periods 10 -n [dict get $settings -ndiv]]
    set first_error [lindex $values 0]

    set vtune [wave::column $table v(vtune)]
    puts [wave::format locked [dict get $result locked]]
    puts [wave::format first_error_ps [expr {$first_error*1e12}]]
    puts [wave::format final_error_ps [expr {[lindex $values end]*1e12}]]
    puts [wave::format worst_error_ps [expr {[dict get $result worst_error]*1e12}]]
    puts [wave::format worst_step_ps [expr {[dict get $result worst_step]*1e12}]]
    puts [wave::format vtune_final [lindex $vtune end]]
    puts [wave::format bw_mhz [expr {$corner/1e6}]]
    puts [wave::format peaking_db $peaking]
    puts [wave::format cpu_s $cpu]

    # Report settling last, since an unsettled run has no such time
    foreach {name tolerance} [list settle_25ps_ns 25e-12 settle_2pct_ns [expr {0.02*abs($first_error)}]] {
        if {[catch {wave::settling [dict get $errors times] $values $tolerance} time]} {
            puts "$name: never within [format %.1f [expr {$tolerance*1e12}]] ps"
        } else {
            puts [wave::format $name [expr {$time*1e9}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    loop::main $argv
}
