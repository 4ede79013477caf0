package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mmff_cross.tcl]

proc log_of {args} {
    set text ""
    foreach {name value} $args {
        append text "$name = $value\n"
    }
    return $text
}

test names {a point is named by process, supply and temperature} -body {
    list [cross::point_name sf 1.08 -40] [cross::point_name fs 1.32 125]
} -result {capture_sf_108_m40 capture_fs_132_125}

test header-sections {a point takes its process's MOS sections and the typical others} -body {
    kit_environment
    set lines [cross::header t fs 1.32 -40 {}]
    list [llength [lsearch -all -regexp $lines {mos_fs$}]] [llength [lsearch -all -regexp $lines {mos_(tt|ss|ff|sf)$}]] \
        [lsearch -inline $lines .temp*] [lsearch -inline $lines .param*]
} -result {2 0 {.temp -40} {.param vdd=1.32}}

test point-passes {a point where every mode captures and mode 11 holds gives 1} -body {
    cross::point_result [log_of capture_00 1 capture_01 1 capture_10 1 hold_11 1]
} -result 1

test point-fails {a point where one mode fails gives 0, whichever it is} -body {
    list [cross::point_result [log_of capture_00 1 capture_01 1 capture_10 0 hold_11 1]] \
        [cross::point_result [log_of capture_00 0 capture_01 1 capture_10 1 hold_11 1]] \
        [cross::point_result [log_of capture_00 1 capture_01 1 capture_10 1 hold_11 0]]
} -result {0 0 0}

test point-missing {a log without one of the figures fails} -body {
    cross::point_result [log_of capture_00 1 capture_01 1 capture_10 1]
} -returnCodes error -result {ngspice printed no value for hold_11}

test point-garbled {a figure that is no number fails} -body {
    cross::point_result [log_of capture_00 1 capture_01 1x capture_10 1 hold_11 1]
} -returnCodes error -match glob -result {ngspice printed '1x' for capture_01*}

test netlist-missing {a netlist that does not exist fails} -body {
    cross::main [list -flip-flop [file join $root build none.spice] -latch [file join $root build none.spice] \
        -work [file join $root build tests mmff_cross]]
} -returnCodes error -match glob -result {no netlist *none.spice}

cleanupTests
