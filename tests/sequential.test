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
} -returnCodes error -match glob -result {a hold change at 1.51e-09 s lies within 1e-10 s of data far from the edge*}

test far-setup {a setup as far before the edge is refused too} -body {
    sequential::constraint_value [dict create kind setup pass -1.51e-9]
} -returnCodes error -match glob -result {a setup change at -1.51e-09 s lies within 1e-10 s of data far from the edge*}

# MARGINS AND PROBES
test margin-late {a CLK-to-Q 5.1% late has a margin of 0.1%, 4.9% late one of -0.1%} -body {
    list [format %.4f [sequential::margin [figures 1.2 0 1.051e-9] 1.2 1 1e-9 0]] \
        [format %.4f [sequential::margin [figures 1.2 0 1.049e-9] 1.2 1 1e-9 0]]
} -result {0.0010 -0.0010}

test margin-not-captured {a Q 10.1% from its rail has no margin} -body {
    sequential::margin [figures [expr {1.2 * 0.899}] 0 1e-9] 1.2 1 1e-9 0
} -result {}

test worse-margin-either-order {the worse of two margins is taken in either order} -body {
    list [sequential::worse_margin -0.02 0.01] [sequential::worse_margin 0.01 -0.02] [sequential::worse_margin 0.01 ""]
} -result {0.01 0.01 {}}

test probe-secant {inside a bracket with both margins the probe lies half a resolution from the secant's estimate} -body {
    # boundary at 15 ps by the margins, farther from the pass end
    set s [dict create kind setup pass 0.0 pass_margin -0.03 fail 20e-12 fail_margin 0.01]
    format %.3e [sequential::next_probe $s]
} -result 1.455e-11

test probe-secant-fail-side {an estimate nearer the pass end probes towards the fail end} -body {
    set s [dict create kind setup pass 0.0 pass_margin -0.01 fail 20e-12 fail_margin 0.03]
    format %.3e [sequential::next_probe $s]
} -result 5.450e-12

test probe-no-margin {an end without a margin bisects} -body {
    set s [dict create kind hold pass 20e-12 pass_margin -0.02 fail 0.0 fail_margin ""]
    format %.0e [sequential::next_probe $s]
} -result 1e-11

test probe-narrow {a bracket within twice the resolution bisects} -body {
    set s [dict create kind setup pass 0.0 pass_margin -0.02 fail 2e-12 fail_margin 0.02]
    format %.0e [sequential::next_probe $s]
} -result 1e-12

test probe-slow {a bracket that three steps did not halve bisects} -body {
    set s [dict create kind setup pass 0.0 pass_margin -0.02 fail 20e-12 fail_margin 0.02 widths {30e-12 25e-12 22e-12}]
    format %.0e [sequential::next_probe $s]
} -result 1e-11

test probe-halved {a bracket that three steps halved keeps the secant} -body {
    set s [dict create kind setup pass 0.0 pass_margin -0.02 fail 14e-12 fail_margin 0.02 widths {30e-12 25e-12 22e-12}]
    format %.3e [sequential::next_probe $s]
} -result 7.450e-12

test illinois {an end that stands twice has the other end's margin halved} -body {
    set s [dict create kind setup offset 5e-12 pass 0.0 pass_margin -0.02 fail 20e-12 fail_margin 0.04 last_side pass]
    dict get [sequential::advance $s 1 -0.01] fail_margin
} -result 0.02

test extrapolated-step {two passing runs whose margins rise step to the predicted boundary} -body {
    # margins -0.04 at 0 and -0.02 at 10 ps put the boundary at 20 ps
    format %.2e [sequential::extrapolated_step {0.0 1 -0.04} 10e-12 1 -0.02 1 5e-12]
} -result 1.05e-11

test extrapolated-step-capped {a far prediction is held to four doubling steps} -body {
    format %.2e [sequential::extrapolated_step {0.0 1 -0.04} 10e-12 1 -0.0399 1 5e-12]
} -result 2.00e-11

test extrapolated-step-flat {margins that do not move keep the doubling step} -body {
    sequential::extrapolated_step {0.0 1 -0.04} 10e-12 1 -0.04 1 5e-12
} -result 5e-12

test extrapolated-step-other-side {runs on both sides keep the doubling step} -body {
    sequential::extrapolated_step {0.0 0 0.01} 10e-12 1 -0.02 1 5e-12
} -result 5e-12

# A setup boundary at -313.7 ps, margins rising steeply on the pass side and
# over 300 ps on the fail side, from a seed 0.5 ns off: the secant's worst
# case, which once ran out of steps where bisection needed nine.
proc steep_setup {offset} {
    set boundary -313.7e-12
    if {$offset <= $boundary} {
        return [list 1 [expr {-0.05 + 0.05 * exp(-($boundary - $offset) / 10e-12) - 1e-6}]]
    }
    if {$offset <= $boundary + 300e-12} {
        return [list 0 [expr {0.05 * ($offset - $boundary) / 300e-12 + 1e-6}]]
    }
    return {0 {}}
}

test search-steep {a steep margin still closes to a 1 ps bracket around the boundary} -body {
    set s [dict create kind setup offset 0.2e-9 first_step 20e-12]
    for {set k 0} {$k < 60 && ![dict exists $s done]} {incr k} {
        set s [sequential::advance $s {*}[steep_setup [dict get $s offset]]]
    }
    list [dict exists $s done] [expr {[dict get $s pass] <= -313.7e-12 && [dict get $s fail] > -313.7e-12}] \
        [expr {abs([dict get $s fail] - [dict get $s pass]) <= 1e-12}]
} -result {1 1 1}

test search-budget {a bracket that does not close within its budget fails} -body {
    set s [dict create kind setup offset 0.0 pass -1e-9 fail 1e-9 pass_margin "" fail_margin "" budget 3 bisections 3]
    sequential::advance $s 1
} -returnCodes error -match glob -result {the search left * after 3 steps}

test floor {a width search that passes at its floor fails} -body {
    set s [dict create kind width offset 30e-12 floor 30e-12 first_step 20e-12]
    sequential::advance $s 1
} -returnCodes error -match glob -result {it still passes at its floor*}

test floor-clamp {a step past the floor stops at the floor} -body {
    set s [dict create kind width offset 40e-12 floor 30e-12 first_step 20e-12]
    format %.0e [dict get [sequential::advance $s 1] offset]
} -result 3e-11

# STARTING LEVEL
# Q at the given volts throughout a 1 ns wave
proc flat_wave {volts} {
    dict create time {0.0 1e-9} v(q_a) [list $volts $volts]
}

test start-inside {Q 9.9% from its starting rail before the edge passes} -body {
    sequential::check_start [flat_wave [expr {1.2 * 0.099}]] 1.2 v(q_a) 0 0.5e-9
} -result {}

test start-outside {Q 10.1% from its starting rail before the edge fails the run} -body {
    sequential::check_start [flat_wave [expr {1.2 * 0.899}]] 1.2 v(q_a) 1 0.5e-9
} -returnCodes error -result {v(q_a) is at 1.08 V before the edge, not at its starting level}

test start-no-vector {a wave without the flip-flop's Q fails} -body {
    sequential::check_start [flat_wave 0] 1.2 v(q_b) 0 0.5e-9
} -returnCodes error -result {the waveform has no vector v(q_b)}

# FIXTURE
set netlist_ports {D CLK MA MB Q VDD VSS}

test fixture-options {a fixture replaces a transient option it is given} -body {
    lsearch -all -inline [sequential::fixture x tt [file join $cases none.spice] $netlist_ports {a} {trtol=1}] {.option noinit*}
} -match glob -result {{* trtol=1 abstol=*}}

test fixture-unknown-option {an option the transient options lack fails} -body {
    sequential::fixture x tt [file join $cases none.spice] $netlist_ports {a} {nothing=1}
} -returnCodes error -result {the transient options have no nothing to replace}

test fixture-start {every flip-flop starts its storage node at a parameter} -body {
    lsearch -all -inline [sequential::fixture x tt [file join $cases none.spice] $netlist_ports {a b}] .ic*
} -result {{.ic v(xa.store)={start_a}} {.ic v(xb.store)={start_b}}}

# CONSTRAINT RUN TIMING
# Lead 0.2 ns: neither CLK nor D moves before it, and t2 follows the larger
# of the two without a jump where they cross.
test capture-setup-lead {data far before the edge starts its ramp at the lead} -body {
    set t2 [sequential::capture_time 0.03e-9 0.5e-9 -1.6e-9]
    format %.3e [expr {$t2 - 1.6e-9 - 0.25e-9}]
} -result 2.000e-10

test capture-hold-lead {data after the edge leaves CLK to start its ramp at the lead} -body {
    set t2 [sequential::capture_time 0.4e-9 0.03e-9 0.1e-9]
    format %.3e [expr {$t2 - 0.2e-9}]
} -result 2.000e-10

test capture-continuous {t2 has no jump where the clock and data terms cross} -body {
    set cross [expr {(0.5e-9 - 0.3e-9) / 2}]
    set before [sequential::capture_time 0.3e-9 0.5e-9 [expr {$cross - 1e-15}]]
    set after [sequential::capture_time 0.3e-9 0.5e-9 [expr {$cross + 1e-15}]]
    expr {abs($after - $before) <= 2e-15}
} -result 1

# REFERENCES
proc search_of {kind data clock_slew {modes {a {MA 0 MB 1}}}} {
    dict create kind $kind edge rise data $data slews [list 0.2 $clock_slew] modes $modes offset 0.0
}

test reference-shared {setup of a rising D shares its reference with hold of a falling D} -body {
    expr {[sequential::reference_key [search_of setup rise 0.2]] eq [sequential::reference_key [search_of hold fall 0.2]]}
} -result 1

test reference-apart {another clock slew, mode or level takes a reference of its own} -body {
    set key [sequential::reference_key [search_of setup rise 0.2]]
    list [expr {$key eq [sequential::reference_key [search_of setup rise 0.6]]}] \
        [expr {$key eq [sequential::reference_key [search_of setup rise 0.2 {a {MA 0 MB 0}}]]}] \
        [expr {$key eq [sequential::reference_key [search_of setup fall 0.2]]}]
} -result {0 0 0}

test reference-step {at the fastest clock slew the data slew sets the largest step, and with it the key} -body {
    set fast [dict create kind setup edge rise data rise slews {0.02 0.02} modes {a {MA 0 MB 1}} offset 0.0]
    set middle [dict replace $fast slews {0.2 0.02}]
    set slow [dict replace $fast slews {0.6 0.02}]
    list [expr {[sequential::reference_key $fast] eq [sequential::reference_key $middle]}] \
        [expr {[sequential::reference_key $middle] eq [sequential::reference_key $slow]}]
} -result {0 1}

test reference-run {the reference run holds D at the level the edge takes and Q at the other} -body {
    set run [sequential::search_run [search_of hold fall 0.2] r 1.2]
    list [dict get $run sources vD] [dict get $run parameters start_a] \
        [format %.3e [expr {[sequential::search_edge [search_of hold fall 0.2]] - 0.2e-9}]]
} -result {{0 1.2} 0 1.667e-10}

# A stub namespace whose searches pass where the offset lies before their
# boundary, run on a resistor and capacitor.
namespace eval stub {}
# In mode 00 the boundary lies 5 ps earlier. The stub counts its reference
# runs.
set stub::reference_runs 0
proc stub::reference_key {search} {
    list [dict get $search key] [dict get $search modes]
}
proc stub::search_run {search name vdd} {
    if {![dict exists $search started]} {
        incr stub::reference_runs
    }
    dict create name $name sources {vA {0 0}} values {cload_Y 1e-15} stop 1e-10 step 1e-11 vectors {v(A) v(Y)}
}
proc stub::boundary {search} {
    expr {[dict get $search boundary] - ([dict get $search modes] eq {a {MA 0 MB 0}} ? 5e-12 : 0)}
}
proc stub::search_result {search path vdd} {
    measure::read_wave $path
    set offset [dict get $search offset]
    set boundary [boundary $search]
    list [expr {$offset <= $boundary}] [expr {($offset - $boundary) / 100e-12 + 1e-6}] {}
}
proc stub::reference {search passed result} {
    return {a 3e-10}
}

set stub_fixture [list "* resistor and capacitor" "vA A 0 pwl(0 0 1 0)" "r1 A Y 1k" "cload_Y Y 0 1f"]

test searches-shared {searches of one key share a reference run and each closes on its boundary} -body {
    kit_environment
    set searches [dict create]
    foreach {name key boundary} {one k1 -20.3e-12 two k1 -30.6e-12 three k2 -25.2e-12} {
        dict set searches $name [dict create kind setup key $key boundary $boundary offset -1.6e-9 seed 0.0 \
            modes {a {MA 0 MB 1}}]
    }
    set folder [file join $root build tests sequential searches]
    file delete -force $folder
    set searches [sequential::run_searches $searches $folder $stub_fixture 1.2 2 stub]
    set references [llength [lsearch -all -inline -not [glob -directory [file join $folder 0] */*.txt] */runs.txt]]
    list $references [lmap name {one two three} {
        set search [dict get $searches $name]
        expr {[dict exists $search done] && [dict get $search pass] <= [dict get $search boundary]
            && [dict get $search fail] > [dict get $search boundary]
            && abs([dict get $search fail] - [dict get $search pass]) <= 1e-12}
    }]
} -result {2 {1 1 1}}

test searches-staged {references cached in one round serve the mode 00 stage of searches that reach it later} -body {
    kit_environment
    set stub::reference_runs 0
    set searches [dict create]
    foreach {name key boundary} {one k1 -20.3e-12 two k1 -60.6e-12 three k2 -25.2e-12} {
        dict set searches $name [dict create kind setup key $key boundary $boundary offset -1.6e-9 seed 0.0 \
            modes {a {MA 0 MB 1}} stages {{a {MA 0 MB 0}}}]
    }
    set folder [file join $root build tests sequential staged]
    file delete -force $folder
    set searches [sequential::run_searches $searches $folder $stub_fixture 1.2 2 stub]
    list $stub::reference_runs [lmap name {one two three} {
        set search [dict get $searches $name]
        set boundary [expr {[dict get $search boundary] - 5e-12}]
        expr {[dict exists $search done] && [dict get $search pass] <= $boundary && [dict get $search fail] > $boundary
            && abs([dict get $search fail] - [dict get $search pass]) <= 1e-12}
    }]
} -result {4 {1 1 1}}

test searches-ngspice-fails {a search whose runs ngspice cannot build fails with ngspice's message} -body {
    kit_environment
    set searches [dict create one [dict create kind setup key k1 boundary -20e-12 offset -1.6e-9 seed 0.0 \
        modes {a {MA 0 MB 1}}]]
    set fixture [concat $stub_fixture {"xbroken A Y nowhere"}]
    sequential::run_searches $searches [file join $root build tests sequential broken] $fixture 1.2 1 stub
} -returnCodes error -match glob -result {ngspice: *nowhere*}

test searches-garbled-wave {a search whose waveform cannot be read fails with its name and folder} -body {
    kit_environment
    namespace eval garbled {}
    proc garbled::reference_key {search} {return ""}
    proc garbled::search_run {search name vdd} {stub::search_run $search $name $vdd}
    proc garbled::search_result {search path vdd} {measure::read_wave [file join [file dirname $path] runs.txt]}
    proc garbled::reference {search passed result} {return {a 3e-10}}
    set searches [dict create one [dict create kind setup boundary -20e-12 offset -1.6e-9 seed 0.0 modes {a {MA 0 MB 1}}]]
    sequential::run_searches $searches [file join $root build tests sequential garbled] $stub_fixture 1.2 1 garbled
} -returnCodes error -match glob -result {one: * (in *garbled*0*batch0*one.txt)}

# SEEDS
test seed-beside {a point before the middle starts from the middle} -body {
    set found [dict create setup_rise_rise_11 {found -1e-10}]
    sequential::seed $found setup_rise_rise_ 10
} -result -1e-10

test seed-after {a point after the middle starts on the line through the point opposite} -body {
    set found [dict create t11 {found -1e-10} t01 {found -0.5e-10} t10 {found -2e-10}]
    list [format %.2e [sequential::seed $found t 21]] [format %.2e [sequential::seed $found t 12]]
} -result {-1.50e-10 0.00e+00}

test seed-corner {a corner starts from its row and column less the middle} -body {
    set found [dict create t11 {found -1e-10} t01 {found -3e-10} t10 {found -0.5e-10}]
    format %.2e [sequential::seed $found t 00]
} -result -2.50e-10

test seed-missing {a corner before its neighbours fails} -body {
    sequential::seed [dict create t11 {found 0}] t 22
} -returnCodes error -match glob -result {key "t21" not known*}

test needs {each point waits for the points its seed is made from} -body {
    lmap point {01 10 21 12 00 22 02 20} {sequential::needs $point}
} -result {11 11 {11 01} {11 10} {11 01 10} {11 21 12} {11 01 12} {11 21 10}}

test release-waits {a point waits while a point it needs is not found} -body {
    set searches [dict create t11 {found -1e-10} t01 {pass -3e-10} \
        t21 {table t point 21 waiting 1 offset 0.0}]
    dict exists [sequential::release $searches] t21 waiting
} -result 1

test release-seeds {a point whose points are found takes its seed and the finer step} -body {
    set searches [dict create t11 {found -1e-10} t01 {found -3e-10} \
        t21 {table t point 21 waiting 1 offset 0.0}]
    set search [dict get [sequential::release $searches] t21]
    list [dict exists $search waiting] [format %.2e [dict get $search offset]] [dict get $search first_step]
} -result {0 1.00e-10 5e-12}

# STAGES
proc staged {kind pass fail} {
    dict create kind $kind pass $pass fail $fail done 1 started 1 reference {a 3e-10} steps 2 \
        modes {a {MA 0 MB 1}} stages {{a {MA 0 MB 0}}}
}

test stage-next {a finished first stage runs again in mode 00 from its passing end} -body {
    set s [sequential::next_stage [staged setup -20e-12 -19e-12]]
    list [dict get $s found] [dict get $s modes] [dict get $s stages] [format %.1e [dict get $s offset]] \
        [dict get $s seed] [dict get $s fail] [dict exists $s done] [dict exists $s pass] [dict exists $s reference]
} -result {-20e-12 {a {MA 0 MB 0}} {} -2.0e-11 -20e-12 -19e-12 0 0 0}


test stage-passes {mode 00 passing at the first stage's passing end closes the search there} -body {
    set s [sequential::next_stage [staged setup -20e-12 -19e-12]]
    dict set s offset [dict get $s seed]
    set s [sequential::advance $s 1 -0.01]
    list [dict exists $s done] [dict get $s pass] [dict get $s fail]
} -result {1 -20e-12 -19e-12}

test stage-fails {mode 00 failing there steps out to earlier data with the finer step} -body {
    set s [sequential::next_stage [staged setup -20e-12 -19e-12]]
    dict set s offset [dict get $s seed]
    set s [sequential::advance $s 0 0.01]
    list [dict exists $s done] [dict get $s fail] [format %.1e [dict get $s offset]]
} -result {0 -20e-12 -2.5e-11}

# A linear margin through a boundary, for a search run to its end.
proc linear_setup {offset boundary} {
    set margin [expr {($offset - $boundary) / 100e-12 + 1e-6}]
    list [expr {$offset <= $boundary}] $margin
}

proc run_stage {s boundary} {
    for {set k 0} {$k < 40 && ![dict exists $s done]} {incr k} {
        set s [sequential::advance $s {*}[linear_setup [dict get $s offset] $boundary]]
    }
    return $s
}

test stage-worse-end-to-end {mode 00 failing at the first stage's passing end closes on its own 1 ps bracket} -body {
    # single-edge boundary -20.3 ps, mode 00 boundary 7.2 ps earlier
    set s [run_stage [dict create kind setup offset 0.0 first_step 20e-12 stages {{a {MA 0 MB 0}}}] -20.3e-12]
    set first [dict get $s pass]
    set s [sequential::next_stage $s]
    dict set s offset [dict get $s seed]
    set s [run_stage $s -27.5e-12]
    list [format %.1e $first] [expr {[dict get $s found] == $first}] \
        [expr {[dict get $s pass] <= -27.5e-12 && [dict get $s fail] > -27.5e-12}] \
        [expr {abs([dict get $s fail] - [dict get $s pass]) <= 1e-12}]
} -result {-2.1e-11 1 1 1}

test stage-last {a search with no stage left keeps its result and records it as found} -body {
    set s [sequential::next_stage [dict create kind setup pass -20e-12 fail -19e-12 done 1 stages {}]]
    list [dict get $s found] [dict exists $s done] [dict get $s pass]
} -result {-20e-12 1 -20e-12}

test stage-found-kept {the second stage's end leaves the first stage's result as found} -body {
    set s [sequential::next_stage [staged setup -20e-12 -19e-12]]
    dict set s pass -26e-12
    dict set s done 1
    set s [sequential::next_stage $s]
    list [dict get $s found] [dict get $s pass]
} -result {-20e-12 -26e-12}

# SLOWER MODE
test greater-either-order {an entry keeps the greater of two modes in either order} -body {
    set first [sequential::keep_greater [sequential::keep_greater {} {rise delay 0 0} 1.0] {rise delay 0 0} 2.0]
    set second [sequential::keep_greater [sequential::keep_greater {} {rise delay 0 0} 2.0] {rise delay 0 0} 1.0]
    list [dict get $first rise delay 0 0] [dict get $second rise delay 0 0]
} -result {2.0 2.0}

test greater-garbled {an entry that is no number fails} -body {
    sequential::keep_greater {} {rise delay 0 0} nan1
} -returnCodes error -result {'nan1' at rise delay 0 0 is not a number}

# CLOCK PIN ENERGY
# A made-up run at 1.2 V and the 0.06 ns clock slew with D starting low:
# every flip-flop follows its mode, and its supply gives a triangle of 40 uA
# over 0.5 ns after each clock edge, 10 fC or 12 fJ, over 1 nA of leakage.
# A bump adds a share of VDD to one flip-flop's Q 0.3 ns after one edge. Of
# the 20 edges read, the captures of modes 00 and 10 and the states that a
# later edge repeats leave 14.
proc pin_wave {path {bump {}}} {
    set vdd 1.2
    set slew 0.06
    set run [sequential::pin_run r $vdd $slew 0]
    lassign [sequential::pin_times $slew] times span ramp
    # a source holds its last corner to the end of the run
    set clock [concat [dict get $run sources vCLK] [dict get $run stop] [lindex [dict get $run sources vCLK] end]]
    set data [concat [dict get $run sources vD] [dict get $run stop] [lindex [dict get $run sources vD] end]]
    set clock_times [lmap {time volts} $clock {set time}]
    set clock_volts [lmap {time volts} $clock {set volts}]
    set data_times [lmap {time volts} $data {set time}]
    set data_volts [lmap {time volts} $data {set volts}]
    set edges [list [list [expr {$span / 2}] rise]]
    foreach time $times edge {fall rise fall rise} {
        lappend edges [list $time $edge]
    }
    set flops [dict keys $sequential::pin_flops]
    set header {time v(clk) v(d)}
    foreach flop $flops {
        lappend header v(q_$flop) i(vvdd_$flop)
    }
    set lines [list [join $header]]
    set stop [dict get $run stop]
    set count [expr {int(ceil($stop / 10e-12))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {min($k * 10e-12, $stop)}]
        set row [list $t [measure::value_at $clock_times $clock_volts $t] [measure::value_at $data_times $data_volts $t]]
        foreach flop $flops {
            set mode [dict get $sequential::pin_flops $flop mode]
            set q [expr {[dict get $sequential::pin_flops $flop apart] ? $vdd : 0.0}]
            set current -1e-9
            foreach pair $edges {
                lassign $pair time edge
                if {$t < $time} {
                    break
                }
                set d [measure::value_at $data_times $data_volts $time]
                if {![dict get $mode [expr {$edge eq "rise" ? "MA" : "MB"}]] && $t >= $time + 0.2e-9} {
                    set q $d
                }
                if {$t < $time + 0.5e-9} {
                    set current [expr {$current - 40e-6 * (1 - abs($t - $time - 0.25e-9) / 0.25e-9)}]
                }
                if {[llength $bump] && [lindex $bump 0] eq $flop && $time == [lindex $bump 1]
                        && abs($t - $time - 0.3e-9) < 5e-12} {
                    set q [expr {$q + [lindex $bump 2] * $vdd}]
                }
            }
            lappend row $q $current
        }
        lappend lines [join $row]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set pin_scratch [file join $root build tests sequential pin]
file mkdir $pin_scratch

test pin-states {each edge that leaves Q alone is read with its state, and no capture is} -body {
    set result [sequential::pin_result [pin_wave [file join $pin_scratch good.txt]] 1.2 0.06]
    lsort [dict keys $result]
} -result [lsort {
    {fall !MA&!MB&!D&!Q} {fall !MA&MB&!D&!Q} {fall MA&!MB&!D&!Q} {fall MA&MB&!D&!Q} {fall MA&MB&!D&Q}
    {rise !MA&!MB&!D&!Q} {rise !MA&MB&!D&!Q} {rise MA&!MB&!D&!Q} {rise MA&MB&!D&!Q} {rise MA&MB&!D&Q}
    {fall !MA&MB&D&!Q} {fall MA&MB&D&!Q} {fall MA&MB&D&Q}
    {rise MA&!MB&!D&Q}
}]

test pin-energy-hand {a triangle of 40 uA over 0.5 ns at 1.2 V over its leakage is 12 fJ} -body {
    set result [sequential::pin_result [file join $pin_scratch good.txt] 1.2 0.06]
    lsort -unique [lmap energy [dict values $result] {format %.3f [expr {$energy * 1e15}]}]
} -result 12.000

test pin-q-inside {Q straying 9.9% of VDD at an edge that leaves it alone passes} -body {
    set times [lindex [sequential::pin_times 0.06] 0]
    dict size [sequential::pin_result [pin_wave [file join $pin_scratch inside.txt] [list m11 [lindex $times 1] 0.099]] 1.2 0.06]
} -result 14

test pin-q-outside {Q straying 10.1% of VDD at an edge that leaves it alone fails} -body {
    set times [lindex [sequential::pin_times 0.06] 0]
    sequential::pin_result [pin_wave [file join $pin_scratch outside.txt] [list m11 [lindex $times 1] 0.101]] 1.2 0.06
} -returnCodes error -match glob -result {Q of flip-flop m11 moves at the rise edge of * s with MA&MB&!D&!Q}

test pin-missing-supply {a wave without a flip-flop's supply current fails} -body {
    set channel [open [file join $pin_scratch good.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set kept [lmap line $lines {join [lrange $line 0 end-1]}]
    set channel [open [file join $pin_scratch cut.txt] w]
    puts $channel [join $kept \n]
    close $channel
    sequential::pin_result [file join $pin_scratch cut.txt] 1.2 0.06
} -returnCodes error -result {the waveform has no vector i(vvdd_m11x)}

test pin-garbled {a garbled waveform fails} -body {
    set channel [open [file join $pin_scratch garbled.txt] w]
    puts $channel "time v(clk)\n0 0\n1e-9 x"
    close $channel
    sequential::pin_result [file join $pin_scratch garbled.txt] 1.2 0.06
} -returnCodes error -result {line 3 of garbled.txt holds 'x', which is not a number}

test moves-q {an enabled edge with D apart from Q moves it, and no other} -body {
    list [sequential::moves_q rise {MA 0 MB 1 D 1 Q 0}] [sequential::moves_q fall {MA 0 MB 1 D 1 Q 0}] \
        [sequential::moves_q rise {MA 0 MB 0 D 1 Q 1}] [sequential::moves_q fall {MA 1 MB 0 D 0 Q 1}]
} -result {1 0 0 1}

# Every edge that leaves Q alone at every slew, with energies that tell
# state, edge and slew apart
proc full_measured {} {
    set measured [dict create]
    foreach state [logic::states {MA MB D Q}] {
        foreach edge {rise fall} {
            if {[sequential::moves_q $edge $state]} {
                continue
            }
            foreach s {0 1 2 3 4 5 6} {
                dict set measured [list $edge [logic::condition $state]] $s [expr {$s + 1e-15}]
            }
        }
    }
    return $measured
}

test pin-table {every state has both edges, empty where the edge moves Q} -body {
    set table [sequential::pin_table [full_measured]]
    list [llength $table] [dict get $table {MA 0 MB 1 D 1 Q 0}] [llength [dict get $table {MA 1 MB 1 D 1 Q 0} rise]]
} -result {32 {rise {} fall {1e-15 1.000000000000001 2.000000000000001 3.000000000000001 4.000000000000001 5.000000000000001 6.000000000000001}} 7}

test pin-table-missing {a state that no run gave fails} -body {
    set measured [full_measured]
    dict unset measured {rise MA&MB&D&!Q} 3
    sequential::pin_table $measured
} -returnCodes error -result {no clock pin run gave the rise MA&MB&D&!Q edge}

test pin-groups {a state where an edge moves Q gets a scalar zero for it} -body {
    set groups [sequential::pin_power_groups [sequential::pin_table [full_measured]]]
    set group [lindex $groups 6]
    list [llength $groups] [liberty::value $group when] [lindex $group 3 1 1] [lindex $group 3 1 2] \
        [lindex $group 3 1 3 0 2] [lindex $group 3 2 2]
} -result {16 !MA&MB&D&!Q rise_power scalar {{"0"}} energy_mmff_clock}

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
