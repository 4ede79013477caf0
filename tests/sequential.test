package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sequential]
source [file join $root char sequential.tcl]
rename usage char_usage
rename read_options char_read_options
source [file join $root char verilog.tcl]

# JUDGING
# Q at 1.2 V must end within 10% of its rail, stray less than half the swing
# after its last crossing, and cross no more than 5% late.
proc figures {level stray last} {
    dict create level $level high [expr {$level > 0.6}] last $last stray $stray
}

test judge-rail-inside {9.9% from the rail is captured} -body {
    sequential::judge [figures [expr {1.2 * 0.901}] 0 1e-9] 1.2 1 1e-9 0
} -result 1

test judge-rail-outside {10.1% from the rail is not} -body {
    sequential::judge [figures [expr {1.2 * 0.899}] 0 1e-9] 1.2 1 1e-9 0
} -result 0

test judge-low-rail {the low rail is judged alike} -body {
    list [sequential::judge [figures [expr {1.2 * 0.099}] 0 1e-9] 1.2 0 1e-9 0] \
        [sequential::judge [figures [expr {1.2 * 0.101}] 0 1e-9] 1.2 0 1e-9 0]
} -result {1 0}

test judge-stray {a stray of 0.49 of the swing passes and 0.51 fails} -body {
    list [sequential::judge [figures 1.2 0.49 1e-9] 1.2 1 1e-9 0] \
        [sequential::judge [figures 1.2 0.51 1e-9] 1.2 1 1e-9 0]
} -result {1 0}

test judge-late {Q 4.9% late passes and 5.1% late fails} -body {
    list [sequential::judge [figures 1.2 0 1.049e-9] 1.2 1 1e-9 0] \
        [sequential::judge [figures 1.2 0 1.051e-9] 1.2 1 1e-9 0]
} -result {1 0}

test judge-no-crossing {a Q that never crosses fails against a reference} -body {
    sequential::judge [figures 1.2 0 ""] 1.2 1 1e-9 0
} -result 0

# SEARCH
# Setup passes early and fails late; hold the other way round.
proc search {kind offset} {
    dict create kind $kind offset $offset reference 1e-9
}

test setup-steps-later {a passing setup run steps later by the first step} -body {
    dict get [sequential::advance [search setup 0.0] 1] offset
} -result 2e-11

test setup-steps-earlier {a failing setup run steps earlier and doubles} -body {
    set s [sequential::advance [search setup 0.0] 0]
    set s [sequential::advance $s 0]
    format %.0e [dict get $s offset]
} -result -6e-11

test hold-steps {a failing hold run steps later, a passing one earlier} -body {
    list [dict get [sequential::advance [search hold 0.0] 0] offset] \
        [dict get [sequential::advance [search hold 0.0] 1] offset]
} -result {2e-11 -2e-11}

test bisection-closes {a bracket of 1 ps is done, and the value keeps the passing side} -body {
    set s [dict create kind setup offset 10e-12 pass 9e-12 reference 1e-9]
    set s [sequential::advance $s 0]
    list [dict exists $s done] [format %.0e [sequential::constraint_value $s]]
} -result {1 -9e-12}

test bisection-halves {a wider bracket takes its middle} -body {
    set s [dict create kind hold offset 40e-12 fail 0.0 reference 1e-9]
    format %.0e [dict get [sequential::advance $s 1] offset]
} -result 2e-11

test step-limit {no bracket within the step limit fails} -body {
    set s [search setup 0.0]
    for {set k 0} {$k < 11} {incr k} {
        set s [sequential::advance $s 1]
    }
} -returnCodes error -result {no bracket after 10 steps}

test hold-value {hold is the earliest passing change, with its sign} -body {
    sequential::constraint_value [dict create kind hold pass 3e-10]
} -result 3e-10

test far-inside {a hold 0.11 ns short of the far data is taken} -body {
    sequential::constraint_value [dict create kind hold pass 1.49e-9]
} -result 1.49e-9

test far-outside {a hold 0.09 ns short of the far data is refused} -body {
    sequential::constraint_value [dict create kind hold pass 1.51e-9]
} -returnCodes error -match glob -result {a hold change at 1.51e-09 s lies near*}

test far-setup {a setup as far before the edge is refused too} -body {
    sequential::constraint_value [dict create kind setup pass -1.51e-9]
} -returnCodes error -match glob -result {a setup change at -1.51e-09 s lies near*}

# SEEDS
test seed-beside {a point beside the middle starts from the middle} -body {
    set found [dict create setup_rise_rise_11 {pass -1e-10}]
    sequential::seed $found setup_rise_rise_ 12
} -result -1e-10

test seed-corner {a corner starts from its row and column less the middle} -body {
    set found [dict create t11 {pass -1e-10} t01 {pass -3e-10} t10 {pass -0.5e-10}]
    format %.2e [sequential::seed $found t 00]
} -result -2.50e-10

test seed-missing {a corner before its neighbours fails} -body {
    sequential::seed [dict create t11 {pass 0}] t 22
} -returnCodes error -match glob -result {key "t21" not known*}

# SLOWER MODE
test greater-either-order {an entry keeps the greater of two modes in either order} -body {
    set first [sequential::keep_greater [sequential::keep_greater {} {rise delay 0 0} 1.0] {rise delay 0 0} 2.0]
    set second [sequential::keep_greater [sequential::keep_greater {} {rise delay 0 0} 2.0] {rise delay 0 0} 1.0]
    list [dict get $first rise delay 0 0] [dict get $second rise delay 0 0]
} -result {2.0 2.0}

test greater-garbled {an entry that is no number fails} -body {
    sequential::keep_greater {} {rise delay 0 0} nan1
} -returnCodes error -result {'nan1' at rise delay 0 0 is not a number}

# STATETABLE
proc captures {file} {
    global cases
    set library [liberty::read [file join $cases $file]]
    capture_edges [liberty::named_group $library cell edge_flop]
}

test statetable-edges {each edge captures D gated by its mode pin} -body {
    captures good_statetable.lib
} -result {{CLK R} {data D gate {MA L}} {CLK F} {data D gate {MB L}}}

test statetable-short-row {a row without its current-state column fails} -body {
    captures short_row.lib
} -returnCodes error -match glob -result {cannot read the statetable row*}

test statetable-missing-input {a row that leaves out an input fails} -body {
    captures missing_input.lib
} -returnCodes error -match glob -result {*does not give every input}

test statetable-bad-level {a row with an unknown level fails} -body {
    captures bad_level.lib
} -returnCodes error -match glob -result {*has the level X}

test statetable-no-edge {a row that sets the state without an edge fails} -body {
    captures no_edge.lib
} -returnCodes error -match glob -result {*sets the state without a clock edge}

# INPUTS
test missing-netlist {a missing netlist fails} -body {
    sequential::characterise [dict create -corner tt -cell mfab_mmff_1 -netlist [file join $cases none.spice] \
        -out [file join $root build tests sequential tt.lib] -jobs 1]
} -returnCodes error -match glob -result {there is no netlist*}

test unknown-corner {a corner outside the table fails} -body {
    sequential::characterise [dict create -corner nokit -cell mfab_mmff_1 -netlist [file join $cases none.spice] \
        -out [file join $root build tests sequential tt.lib] -jobs 1]
} -returnCodes error -result {no corner nokit in the corner table}

cleanupTests
