package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char power.tcl]
set scratch [file join $root build tests power]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases power]
kit_environment

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected)}
}

# BUILT LIBRARIES
# report_power on one instance of every cell that make builds, in each
# built library. A cell the library lacks or a run that stops is listed.
set channel [open [file join $root Makefile]]
regexp -line {^CELLS := (.*)$} [read $channel] -> built_cells
close $channel

proc stopped {corner} {
    global root scratch built_cells
    set liberty [file join $root build lib mfab_$corner.lib]
    set failures {}
    foreach cell $built_cells {
        if {[catch {power::cell_power $liberty $cell [file join $scratch cells $corner $cell]} message]} {
            lappend failures $cell $message
        }
    }
    return $failures
}

test report-power-tt {OpenSTA reports power for every cell of the built tt library} -body {
    stopped tt
} -result {}

test report-power-ss {OpenSTA reports power for every cell of the built ss library} -body {
    stopped ss
} -result {}

# FLIP-FLOP CYCLE
# The energy of a clock cycle of mfab_mmff_1 in each mode with D and Q
# held low, from the built Liberty in OpenSTA and from ngspice on the
# extracted cell. Each mode outside signoff's energy factor is listed.
proc outside {corner} {
    global root scratch
    set work [file join $scratch cycle $corner]
    set comparison [power::compare \
        [power::flop_spice $corner [file join $root build extracted mfab_mmff_1.spice] $work] \
        [power::sta_energies [file join $root build lib mfab_$corner.lib] $work]]
    set failures {}
    foreach row [dict get $comparison rows] {
        lassign $row mode simulated timed ratio passed
        if {!$passed} {
            lappend failures [format "%s %.1f fJ against %.1f fJ" $mode $timed $simulated]
        }
    }
    return $failures
}

test flop-cycle-tt {the tt Liberty gives each mode's cycle energy within the factor} -body {
    outside tt
} -result {}

test flop-cycle-ss {the ss Liberty gives each mode's cycle energy within the factor} -body {
    outside ss
} -result {}

# HAND CALCULATIONS
# A made-up flip-flop with rise and fall energies of 40 and 50 fJ in mode
# 00 and 10 and 20 fJ in mode 11 on its clock pin, D and Q low, spends
# 90 fJ and 30 fJ a cycle, and nothing in the modes it gives no energy.
test sta-hand {OpenSTA's cycle energy of a made-up flip-flop is the hand figure} -body {
    set energies [power::sta_energies [file join $cases clock_power.lib] [file join $scratch hand_sta]]
    list [near [dict get $energies 00] 90] [dict get $energies 01] [dict get $energies 10] \
        [near [dict get $energies 11] 30]
} -result {1 0.0 0.0 1}

# 1 MOhm across 1.2 V for a 4 ns cycle takes 1.44 uW for 4 ns, 5.76 fJ.
test spice-hand {ngspice's cycle energy of a resistor across the supply is the hand figure} -body {
    set energies [power::flop_spice tt [file join $cases resistor_flop.spice] [file join $scratch hand_spice]]
    lmap mode {00 01 10 11} {near [dict get $energies $mode] 5.76}
} -result {1 1 1 1}

test inverter-hand {an inverter toggling at 0.5 a 4 ns cycle with 1 fJ an edge takes 0.125 uW} -body {
    set power [power::cell_power [file join $cases transition_time.lib] mfab_inv_1 [file join $scratch hand_inverter]]
    near [dict get $power internal] 1.25e-7
} -result 1

# WRONG AXIS AND GARBLED LIBERTY
test template-axes {a power template takes input_transition_time and a delay template input_net_transition} -body {
    lmap node [liberty::templates 1 {0.01 0.1} {0.001 0.01}] {liberty::value $node variable_1}
} -result {input_net_transition input_transition_time}

test template-slews-only {a template without loads has no second axis} -body {
    set node [liberty::template power_lut_template clock {0.01 0.1}]
    list [liberty::value $node variable_1] [catch {liberty::value $node variable_2}]
} -result {input_transition_time 1}

test template-unknown {a template kind without a slew axis fails} -body {
    liberty::template output_current_template current {0.01 0.1}
} -returnCodes error -result {no slew axis for a output_current_template}

test net-transition {a power table on the delay table's slew axis stops OpenSTA, and the check fails} -body {
    power::cell_power [file join $cases net_transition.lib] mfab_inv_1 [file join $scratch net_transition]
} -returnCodes error -match glob -result {OpenSTA stopped: *unsupported table axes*}

test garbled-liberty {a garbled Liberty fails} -body {
    power::sta_power [file join $scratch garbled] [file join $cases garbled.lib] "module top; endmodule" {}
} -returnCodes error -match glob -result {OpenSTA stopped: *syntax error*}

test missing-cell {a cell that the Liberty lacks fails} -body {
    power::cell_power [file join $cases transition_time.lib] mfab_mmff_1 [file join $scratch missing_cell]
} -returnCodes error -match glob -result {no cell (mfab_mmff_1) in *}

test missing-liberty {a Liberty that does not exist fails} -body {
    power::cells [file join $cases none.lib]
} -returnCodes error -match glob -result {there is no Liberty file *none.lib}

# REPORT ROWS
test report-row {a row of the report gives the four figures} -body {
    power::read_power " 1.0e-06 2.0e-07 3.0e-10 1.2003e-06 u\n" here
} -result {internal 1.0e-06 switching 2.0e-07 leakage 3.0e-10 total 1.2003e-06}

test report-no-row {a report with no row for u fails} -body {
    power::read_power "     Internal    Switching      Leakage        Total\n" here
} -returnCodes error -result {OpenSTA printed 0 power rows for u (in here)}

test report-garbled {a garbled figure in the row fails} -body {
    power::read_power " 1.0e-06 nan 3.0e-10 1.2e-06 u\n" here
} -returnCodes error -result {OpenSTA printed 'nan' as the switching power of u (in here)}

test report-two-rows {two rows for u fail} -body {
    power::read_power " 1 2 3 6 u\n 1 2 3 6 u\n" here
} -returnCodes error -result {OpenSTA printed 2 power rows for u (in here)}

# NGSPICE LOG
proc log_of {values} {
    set text ""
    dict for {name value} $values {
        append text "$name = $value\n"
    }
    return $text
}

proc good_log {} {
    set values [dict create]
    foreach mode {00 01 10 11} {
        dict set values energy_$mode 50.0
        dict set values q_share_$mode 0.001
    }
    return $values
}

test log-good {each mode's energy comes from the log} -body {
    power::spice_energies [log_of [good_log]]
} -result {00 50.0 01 50.0 10 50.0 11 50.0}

test log-q-at-limit {Q at exactly 10% of VDD passes} -body {
    dict size [power::spice_energies [log_of [dict replace [good_log] q_share_10 0.1]]]
} -result 4

test log-q-past-limit {Q just past 10% of VDD fails} -body {
    power::spice_energies [log_of [dict replace [good_log] q_share_10 0.1001]]
} -returnCodes error -result {Q of the flip-flop in mode 10 rises to 0.1001 of VDD}

test log-no-energy {a mode that takes no energy fails} -body {
    power::spice_energies [log_of [dict replace [good_log] energy_01 0]]
} -returnCodes error -result {the flip-flop in mode 01 takes 0 fJ a cycle from its supply}

test log-missing {a log without one mode's energy fails} -body {
    power::spice_energies [log_of [dict remove [good_log] energy_11]]
} -returnCodes error -result {ngspice printed no value for energy_11}

test log-garbled {a garbled energy fails} -body {
    power::spice_energies [log_of [dict replace [good_log] energy_00 1.2.3]]
} -returnCodes error -result {ngspice printed '1.2.3' for energy_00, which is not a number}

# RATIO
test ratio-inside-high {a ratio just inside 1.35 passes} -body {
    lindex [dict get [power::compare {00 100.0} {00 134.9}] rows] 0 4
} -result 1

test ratio-past-high {a ratio just past 1.35 fails} -body {
    lindex [dict get [power::compare {00 100.0} {00 135.1}] rows] 0 4
} -result 0

test ratio-inside-low {a ratio just inside 1/1.35 passes} -body {
    lindex [dict get [power::compare {00 135.0} {00 100.1}] rows] 0 4
} -result 1

test ratio-past-low {a ratio just past 1/1.35 fails} -body {
    lindex [dict get [power::compare {00 135.0} {00 99.9}] rows] 0 4
} -result 0

test worst-low-first {the mode farthest from 1 is the worst, the low one listed first} -body {
    dict get [power::compare {01 10.0 00 10.0} {01 7.0 00 12.0}] worst
} -result 01

test worst-low-last {the mode farthest from 1 is the worst, the low one listed last} -body {
    dict get [power::compare {00 10.0 01 10.0} {00 12.0 01 7.0}] worst
} -result 01

test worst-high {a high ratio farther from 1 than a low one is the worst} -body {
    dict get [power::compare {00 10.0 01 10.0} {00 15.0 01 8.0}] worst
} -result 00

test ratio-missing-mode {a mode that the Liberty side lacks fails} -body {
    power::compare {00 10.0 01 10.0} {00 10.0}
} -returnCodes error -result {the Liberty gives no energy for mode 01}

test ratio-zero {a Liberty energy of zero fails} -body {
    lindex [dict get [power::compare {00 90.4} {00 0.0}] rows] 0 4
} -result 0

test no-modes {a comparison with no modes fails} -body {
    power::compare {} {}
} -returnCodes error -result {no mode to compare}

# COMMAND LINE
test corner-unknown {a corner the table does not hold fails} -body {
    power::main [list -corner nokit -liberty [file join $cases clock_power.lib] \
        -netlist [file join $cases resistor_flop.spice] -work $scratch]
} -returnCodes error -result {no corner nokit in the corner table}

test option-missing {a missing option fails} -body {
    power::main [list -corner tt]
} -returnCodes error -match glob -result {missing -liberty*}

cleanupTests
