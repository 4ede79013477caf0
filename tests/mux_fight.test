package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char mux_fight.tcl]
set scratch [file join $root build tests mux_fight]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases mux_fight]

proc run_corner {netlist corner} {
    global scratch
    set folder [file join $scratch $corner]
    fight::deck $folder $corner $netlist
    run_folders [list $folder] 1
    set channel [open [file join $folder deck.log]]
    set log [read $channel]
    close $channel
    fight::currents $log
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected)}
}

# HAND CALCULATION
# Two switches of 1 kOhm between 1.2 V and 0 V pass 1.2 / 2k = 600 uA. With
# four on, two inputs high and two low, the node sits at 0.6 V and each high
# input delivers 0.6 mA, 1200 uA in all. The supply feeds 1.2 uA into 1 MOhm.
test switches-tt {ideal switches give the hand-calculated currents} -body {
    kit_environment
    set result [run_corner [file join $cases switch_mux.spice] tt]
    list [near [dict get $result two drivers] 600] [near [dict get $result four drivers] 1200] \
        [near [dict get $result two supply] 1.2]
} -result {1 1 1}

# GARBLED AND MISSING
test log-missing-value {a log without one of the currents fails} -body {
    fight::currents "two_supply = 1e-6\ntwo_a0 = 1e-4\ntwo_a1 = -1e-4\ntwo_a2 = 0\n"
} -returnCodes error -result {ngspice printed no value for two_a3}

test log-negative-supply {a mux that returns current to its supply fails} -body {
    set log ""
    foreach name {two four} {
        append log "${name}_supply = -2e-12\n${name}_a0 = 1e-4\n${name}_a1 = -1e-4\n${name}_a2 = 0\n${name}_a3 = 0\n"
    }
    fight::currents $log
} -returnCodes error -match glob -result {the mux returns * uA to its supply in case two}

test netlist-missing {a netlist that does not exist fails} -body {
    fight::main [list -netlist [file join $cases none.spice] -corners tt -work $scratch]
} -returnCodes error -match glob -result {no netlist *none.spice}

test corner-unknown {a corner the table does not hold fails} -body {
    fight::main [list -netlist [file join $cases switch_mux.spice] -corners nokit -work $scratch]
} -returnCodes error -result {no corner nokit in the corner table}

cleanupTests
