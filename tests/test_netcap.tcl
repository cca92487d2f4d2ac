# Inner-net capacitance of an extraction

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout netcap.tcl]
set cases [file join $here cases]

proc case_text {name} {
    return [viewFile $name $::cases]
}

proc rounded {pairs} {
    lmap pair $pairs {list [lindex $pair 0] [format %.2f [lindex $pair 1]]}
}

test netcap-1 {inner nets sum their coupling, largest first, without ports, supplies or joints} -body {
    rounded [netcap::inner [case_text netcap_cell.spice]]
} -result {{big 10.00} {mid 6.50}}

test netcap-2 {the order of the lines does not change the result} -body {
    set lines [split [case_text netcap_cell.spice] \n]
    set reversed [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end-2]] [lrange $lines end-1 end]]
    rounded [netcap::inner [join $reversed \n]]
} -result {{big 10.00} {mid 6.50}}

test netcap-3 {a capacitor without a value fails} -body {
    netcap::inner [case_text netcap_garbled.spice]
} -returnCodes error -match glob -result {*unparsed capacitor*}

test netcap-4 {a netlist without a subcircuit fails} -body {
    netcap::inner "Cw0 a b 1e-15\n"
} -returnCodes error -match glob -result {*no .subckt*}

test netcap-5 {a missing file fails} -body {
    netcap::main [list [file join $cases no_such_cell.spice]]
} -returnCodes error -match glob -result {*no_such_cell*}

test netcap-6 {the largest inner net is printed against the assumption} -body {
    set text [exec tclsh [file join $here .. layout netcap.tcl] [file join $cases netcap_cell.spice] 15]
    lindex [split $text \n] end
} -result {largest inner net: big 10.00 fF against 15.0 fF assumed}

test netcap-7 {a net's own assumption replaces the default and marks the excess} -body {
    set text [exec tclsh [file join $here .. layout netcap.tcl] [file join $cases netcap_cell.spice] 15 mid=5 big=12]
    lrange [split $text \n] end-2 end
} -result {{big         10.00 fF  assumed 12.0 fF} {mid          6.50 fF  assumed 5.0 fF, over by 1.50 fF} {largest inner net: big 10.00 fF against 12.0 fF assumed}}

test netcap-8 {a garbled assumption fails} -body {
    netcap::assumptions {mid=abc}
} -returnCodes error -match glob -result {*unparsed assumption: mid=abc*}

test netcap-9 {an assumption for a net that the extraction lacks fails} -body {
    netcap::main [list [file join $cases netcap_cell.spice] nowhere=5]
} -returnCodes error -match glob -result {*no inner net nowhere*}

cleanupTests
