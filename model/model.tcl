# Behavioural loop model

set model_here [file dirname [file normalize [info script]]]
source [file join $model_here .. benches lib vcochar.tcl]
source [file join $model_here .. benches lib wave.tcl]
source [file join $model_here response.tcl]

namespace eval model {
    variable here $::model_here
    variable root [file normalize [file join $::model_here ..]]

    variable ndiv 32
    variable references {98.5e6 100e6 101.5e6}
    variable edge 200e-12
    variable lock_limit 25e-12
    variable release 50e-9

    # vtune either side of a lock point for its local gain
    variable lock_span 0.05

    # settling runs that may place the model's offset, and how near, s
    variable calibrate_passes 4
    variable calibrate_tolerance 1e-12

    # band that the logic holds from reset and trims the tail in
    variable start_band 4

    # relative tolerance of the step-response runs
    # A 10 ps step moves vtune by about 50 uV a period, far under the 0.8 mV
    # that the default reltol allows there, and at the default the response
    # to it left the converged one by up to 33 % of the step. From 1e-6 to
    # 1e-8 it moves by under 0.05 ps.
    variable step_reltol 1e-6
}

# Load the steps in the order the data flows
foreach step {blocks fit runs logic noise} {
    source [file join $model_here $step.tcl]
}
