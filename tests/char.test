package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

source [file join $root char char.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1

# HELPERS
proc case {name} {
    global cases
    return [file join $cases $name]
}

proc wave {name} {
    return [measure::read_wave [case $name]]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# Runs a script of char/ and returns its exit status and its first line of output.
proc run_script {script args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root char $script] {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $code"}]
    }
    return [list $status [lindex [split $output \n] 0]]
}

# A per-cell library as char.tcl writes it, with given delay tables.
proc cell_file {path corner cell rise_table fall_table {slews {0.01 0.04 0.15 0.5 1.5}} {loads {0.001 0.005 0.02 0.06 0.15}}} {
    global corner_table
    set timing [liberty::group timing {} [list \
        [liberty::attribute related_pin [liberty::quote A]] \
        [liberty::attribute timing_sense negative_unate] \
        [liberty::attribute timing_type combinational] \
        [table_group cell_rise delay_x1 $slews $loads $rise_table 1] \
        [table_group cell_fall delay_x1 $slews $loads $fall_table 1]]]
    set pins [list \
        [liberty::group pin A [list [liberty::attribute direction input] [liberty::attribute capacitance 0.003]]] \
        [liberty::group pin Y [list [liberty::attribute direction output] \
            [liberty::attribute function [liberty::quote !A]] $timing]]]
    set group [liberty::group cell [list $cell] [list [liberty::attribute area 4.8384] {*}$pins]]
    liberty::write $path [liberty::library ${cell}_$corner $corner \
        [dict get $corner_table $corner vdd] [dict get $corner_table $corner temp] \
        [liberty::templates 1 $slews $loads] [list $group]]
    return $path
}

proc grid {base rows columns} {
    set table {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row [expr {$base + 10 * $i + $j}]
        }
        lappend table $row
    }
    return $table
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# WAVEFORM FILES
test wave-columns {a wrdata file reads into columns named in lower case} -body {
    set data [wave inverter_point.txt]
    list [llength [dict get $data time]] [lindex [measure::column $data v(A)] 2]
} -result {13 0.6}

test wave-missing {a missing waveform file fails} -body {
    measure::read_wave [case no_such_wave.txt]
} -returnCodes error -match glob -result {no waveform file*}

test wave-garbled {a garbled number fails} -body {
    wave garbled_wave.txt
} -returnCodes error -match glob -result {line 3 of garbled_wave.txt holds '1.2000000Oe+00', which is not a number}

test wave-short-row {a row cut short fails} -body {
    wave short_row_wave.txt
} -returnCodes error -result {line 4 of short_row_wave.txt does not hold 3 numbers}

test wave-no-header {a file with no header fails} -body {
    wave no_header_wave.txt
} -returnCodes error -match glob -result {*does not begin with a header naming time}

test wave-nan {a nan sample fails} -body {
    wave nan_wave.txt
} -returnCodes error -match glob -result {*holds 'nan', which is not a number}

test wave-twice {a header that names one vector twice fails} -body {
    wave duplicate_header_wave.txt
} -returnCodes error -result {duplicate_header_wave.txt names v(y) twice in its header}

# CROSSINGS
test crossing-at-end {a crossing exactly at the end of the window is found} -body {
    set data [wave crossing_window.txt]
    measure::crossing [dict get $data time] [dict get $data v(y)] 0.6 rise 0 1e-9
} -result 1e-9

test crossing-past-end {a crossing just after the end of the window fails} -body {
    set data [wave crossing_window.txt]
    measure::crossing [dict get $data time] [dict get $data v(y)] 0.6 rise 0 0.999e-9
} -returnCodes error -match glob -result {no rise through 0.6 V between*}

test crossing-past-simulation {a window that ends after the simulation fails} -body {
    set data [wave crossing_window.txt]
    measure::crossing [dict get $data time] [dict get $data v(y)] 0.6 rise 0 1.2e-9
} -returnCodes error -match glob -result {the window ends at 1.2e-9, after the simulation*}

test crossing-direction {a rising wave has no falling crossing} -body {
    set data [wave crossing_window.txt]
    measure::crossing [dict get $data time] [dict get $data v(y)] 0.6 fall 0 1.1e-9
} -returnCodes error -match glob -result {no fall through 0.6 V*}

# EDGE LIMITS
test edge-settled {an output 1.96% from its rail at the window's end is settled} -body {
    dict get [measure::edge [wave settle_inside.txt] a y 1.2 0 1e-9] direction
} -result fall

test edge-unsettled {an output 2.04% from its rail at the window's end fails} -body {
    measure::edge [wave settle_outside.txt] a y 1.2 0 1e-9
} -returnCodes error -match glob -result {y ends its fall at 0.0245 V, not settled at the rail}

test edge-start-inside {an output 9.9% from its rail at the window's start is measured} -body {
    dict get [measure::edge [wave start_inside.txt] a y 1.2 0 1e-9] direction
} -result fall

test edge-start-outside {an output 10.1% from its rail at the window's start fails} -body {
    measure::edge [wave start_outside.txt] a y 1.2 0 1e-9
} -returnCodes error -match glob -result {y starts its fall at 1.079 V, away from the rail}

test edge-no-80 {an output that stops 1 mV short of 80% has no slew} -body {
    measure::edge [wave slew_short_of_80.txt] a y 1.2 0 1e-9
} -returnCodes error -match glob -result {no rise through 0.96 V*}

# ONE POINT
set inverter {sites 3 drive 1 inputs {A} outputs {Y "!A"}}
set point_times {1e-10 1.1e-9 2.1e-9}

test point-figures {delay, slew, energy and charge of a hand-drawn point} -body {
    set result [measure_point [case inverter_point.txt] $inverter A {} 1.2 $point_times]
    set fall [dict get $result outputs Y fall]
    set rise [dict get $result outputs Y rise]
    # fall: 50% at 0.15 and 0.25 ns, 80% to 20% in 0.12 ns, 0.55 fC beyond leakage
    # rise: 50% at 1.15 and 1.30 ns, 20% to 80% in 0.18 ns, 9 fC less 7.5 fC into the load
    # input: 1 fC on the rise and 1.5 fC on the fall, over 1.2 V
    list [near [dict get $fall delay] 1e-10] [near [dict get $fall slew] 1.2e-10] \
        [near [dict get $fall energy] 6.6e-16] \
        [near [dict get $rise delay] 1.5e-10] [near [dict get $rise slew] 1.8e-10] \
        [near [dict get $rise energy] 1.8e-15] \
        [near [dict get $result capacitance rise] [expr {1e-15 / 1.2}]] \
        [near [dict get $result capacitance fall] [expr {1.5e-15 / 1.2}]]
} -result {1 1 1 1 1 1 1 1}

test point-cut {a simulation that stopped before the window's end fails} -body {
    measure_point [case inverter_point_cut.txt] $inverter A {} 1.2 $point_times
} -returnCodes error -match glob -result {the window ends at 2.1e-9, after the simulation at 2e-9*}

test point-swapped {an output that moves against the function fails} -body {
    measure_point [case inverter_point_swapped.txt] $inverter A {} 1.2 $point_times
} -returnCodes error -result {Y moves against its function when A goes rise}

# The hand-drawn point with A and Y mirrored about half the supply and the
# input current turned round, so that A falls first.
proc fall_first_wave {} {
    global scratch
    set lines [split [string trim [read_text [case inverter_point.txt]]] \n]
    set path [file join $scratch inverter_point_fall_first.txt]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line time a y sense supply input
        puts $channel [list $time [expr {1.2 - $a}] [expr {1.2 - $y}] [expr {-$sense}] $supply [expr {-$input}]]
    }
    close $channel
    return $path
}

test point-fall-first {a point read falling first takes its first window as the input's fall} -body {
    set result [measure_point [fall_first_wave] $inverter A {} 1.2 $point_times "" fall]
    list [near [dict get $result outputs Y rise delay] 1e-10] [near [dict get $result outputs Y rise slew] 1.2e-10] \
        [near [dict get $result outputs Y fall delay] 1.5e-10] [near [dict get $result outputs Y fall slew] 1.8e-10] \
        [near [dict get $result capacitance fall] [expr {1e-15 / 1.2}]]
} -result {1 1 1 1 1}

test point-first-garbled {an input's first edge other than rise or fall fails} -body {
    measure_point [case inverter_point.txt] $inverter A {} 1.2 $point_times "" up
} -returnCodes error -result {an input's first edge is rise or fall, not 'up'}

test point-input-direction {an input that moves the other way than due fails, even where the output agrees} -body {
    measure_point [fall_first_wave] {sites 1 drive 1 inputs {A} outputs {Y "A"}} A {} 1.2 $point_times "" rise
} -returnCodes error -result {A moves fall where its rise is due}

test point-fall-first-wrong {a run whose input rises first, read falling first, fails} -body {
    measure_point [case inverter_point.txt] $inverter A {} 1.2 $point_times "" fall
} -returnCodes error -result {A moves rise where its fall is due}

# GREATEST
test greatest-ascending {the greatest of two values, smaller first} -body {
    measure::greatest {1.5 3.25}
} -result 3.25

test greatest-descending {the greatest of two values, greater first} -body {
    measure::greatest {3.25 1.5}
} -result 3.25

test greatest-empty {no values fail} -body {
    measure::greatest {}
} -returnCodes error -result {no values to choose the greatest from}

test greatest-table-orders {entry by entry, in both orders} -body {
    set first {{1 5} {7 2}}
    set second {{4 3} {6 8}}
    list [measure::greatest_table [list $first $second]] [measure::greatest_table [list $second $first]]
} -result {{{4 5} {7 8}} {{4 5} {7 8}}}

test greatest-table-shape {tables of unequal shape fail} -body {
    measure::greatest_table {{{1 2} {3 4}} {{1 2 3} {4 5 6}}}
} -returnCodes error -result {tables of unequal shape}

test capacitance-sides {pin capacitance takes the greatest side state for each edge, in both orders} -body {
    set first [dict create {{B 0} 1 0} {capacitance {rise 2e-15 fall 1e-15}} {{B 0} 0 0} {capacitance {rise 9e-15 fall 9e-15}}]
    set second [dict create {{B 1} 1 0} {capacitance {rise 1e-15 fall 3e-15}}]
    list [pin_capacitance [dict merge $first $second] {1 0}] [pin_capacitance [dict merge $second $first] {1 0}]
} -result {{rise 2e-15 fall 3e-15} {rise 2e-15 fall 3e-15}}

test capacitance-pin {the pin's capacitance is the greater of rise and fall, in both orders} -body {
    list [liberty::value [input_pin_group A {rise 3e-15 fall 2e-15} 1.5] capacitance] \
        [liberty::value [input_pin_group A {rise 2e-15 fall 3e-15} 1.5] capacitance]
} -result {0.003 0.003}

test arc-sides {arc tables take the slowest side state entry by entry, in both orders} -body {
    set slow_first [dict create \
        {{B 0} 0 0} {outputs {Y {rise {delay 5 slew 1 energy 1} fall {delay 2 slew 1 energy 1}}}} \
        {{B 1} 0 0} {outputs {Y {rise {delay 3 slew 4 energy 1} fall {delay 6 slew 1 energy 1}}}}]
    set slow_second [dict create \
        {{B 1} 0 0} {outputs {Y {rise {delay 3 slew 4 energy 1} fall {delay 6 slew 1 energy 1}}}} \
        {{B 0} 0 0} {outputs {Y {rise {delay 5 slew 1 energy 1} fall {delay 2 slew 1 energy 1}}}}]
    lmap results [list $slow_first $slow_second] {
        set tables [arc_tables $results Y 1 1]
        list [dict get $tables delay rise] [dict get $tables delay fall] [dict get $tables slew rise]
    }
} -result {{5 6 4} {5 6 4}}

test arc-hole {a grid point missing from one side state fails} -body {
    arc_tables [dict create {{B 0} 0 0} {outputs {Y {rise {delay 5 slew 1 energy 1} fall {delay 2 slew 1 energy 1}}}}] Y 1 2
} -returnCodes error -result {no delay of Y at slew 0 and load 1}

# SLEWS
test ramp-top {a 0.6 ns slew from 20% to 80% is a 1 ns full-swing ramp} -body {
    near [measure::ramp 0.6] 1.0
} -result 1

test ramp-zero {a zero slew fails} -body {
    measure::ramp 0
} -returnCodes error -result {slew '0' is not a positive number}

test ramp-garbled {a slew that is no number fails} -body {
    measure::ramp 0.1O
} -returnCodes error -result {slew '0.1O' is not a positive number}

test deck-ramp {the input ramp of a point deck takes the slew from 20% to 80%} -body {
    set folder [file join $scratch deck_ramp]
    set ramp [expr {[measure::ramp 0.12] * 1e-9}]
    point_deck $folder "ramp" tt [case nokit_inverter.spice] mfab_inv_1 {A Y VDD VSS} $inverter A {} \
        $ramp 1e-15 [edge_times $ramp 1e-15 1]
    set line [lsearch -inline [split [read_text [file join $folder deck.sp]] \n] {alter @vA\[pwl\]*}]
    regexp {= \[ 0 0 (\S+) 0 (\S+) 1.2} $line -> start end
    near [expr {($end - $start) * 0.6}] 0.12e-9
} -result 1

# The 10 kOhm drive on 1 fF and 5 fF of its own is 60 ps, whose tenth a
# fiftieth of a 300 ps ramp equals.
test step-slow-edge {a ramp just past 300 ps on 1 fF takes a fiftieth of itself as its largest step} -body {
    lindex [edge_times 301e-12 1e-15 1] 3
} -result 6.02e-12

test step-fast-edge {a ramp just short of 300 ps on 1 fF takes the whole time constant} -body {
    lindex [edge_times 299e-12 1e-15 1] 3
} -result 6e-11

test step-tie {a 0.6 ns slew on 15 fF, where the two terms tie, keeps the fiftieth of its ramp} -body {
    lindex [edge_times [expr {[measure::ramp 0.6] * 1e-9}] 15e-15 1] 3
} -result 2e-11

test library-slew-header {the library reads slews as measured from 20% to 80%} -body {
    set header [liberty::library x tt 1.2 25 {} {}]
    lmap name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        liberty::value $header $name
    }
} -result {20 80 1}

# MAXIMUM CAPACITANCE
# A probe whose slew in ns is per_pf times the load in pF
proc linear_slew {per_pf load} {
    expr {$per_pf * $load}
}

proc fixed_slew {slew load} {
    return $slew
}

test search-crossing {the search ends under the crossing, within the resolution of 12 halvings} -body {
    set load [load_search {linear_slew 10.0} 0.001 0.1 0.6 12]
    list [expr {$load < 0.06}] [expr {$load > 0.06 - 0.099 / 4096}]
} -result {1 1}

test search-lightest-under {a slew just under the limit at the lightest load is searched} -body {
    expr {[load_search {linear_slew 599.0} 0.001 0.1 0.6 12] < 0.001 + 0.099 / 4096}
} -result 1

test search-lightest-at {a slew at the limit at the lightest load fails} -body {
    load_search {linear_slew 600.0} 0.001 0.1 0.6 12
} -returnCodes error -result {the slew at the lightest load 0.001 pF is 0.6 ns, not under the limit of 0.6 ns}

test search-last-at {a slew at the limit at the last load is searched} -body {
    expr {[load_search {linear_slew 6.0} 0.001 0.1 0.6 12] > 0.0999}
} -result 1

test search-last-under {a slew just under the limit at the last load fails} -body {
    load_search {linear_slew 5.99} 0.001 0.1 0.6 12
} -returnCodes error -result {the slew at 0.1 pF is 0.599 ns, under the limit of 0.6 ns, so the load grid ends short of max_capacitance}

test search-garbled {a probe that gives no number fails} -body {
    load_search {fixed_slew nan} 0.001 0.1 0.6 12
} -returnCodes error -result {the slew at 0.001 pF came back as 'nan', not a positive number}

test search-zero {a probe that gives a zero slew fails} -body {
    load_search {fixed_slew 0} 0.001 0.1 0.6 12
} -returnCodes error -result {the slew at 0.001 pF came back as '0', not a positive number}

test search-ngspice-fails {a netlist whose models no kit holds fails in the search's ngspice run} -body {
    set probe [list output_slew ss [case nokit_inverter.spice] mfab_inv_1 {A Y VDD VSS} $inverter Y 0.6 \
        [file join $scratch search] 1 {A {{} {}}}]
    load_search $probe 0.001 0.1 0.6 12
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*nokit_nmos*(in *search*0.001000*batch0)}

# The move with the greatest slew, whichever order the moves come in.
test slowest-move-orders {the load search takes the slowest move, in both orders} -body {
    list [slowest_move {A0 {{S0 1} {}} 3e-10 S0 {{S1 1} S1} 4e-10}] \
        [slowest_move {S0 {{S1 1} S1} 4e-10 A0 {{S0 1} {}} 3e-10}]
} -result {{S0 {{S1 1} S1}} {S0 {{S1 1} S1}}}

test slowest-move-none {no move to choose from fails} -body {
    slowest_move {}
} -returnCodes error -result {no move to take the slowest from}

test slowest-edge-orders {the search takes the slowest edge over results and directions, in both orders} -body {
    set first {outputs {Y {rise {delay 1 slew 3e-10 energy 1} fall {delay 1 slew 2e-10 energy 1}}}}
    set second {outputs {Y {rise {delay 1 slew 1e-10 energy 1} fall {delay 1 slew 5e-10 energy 1}}}}
    list [greatest_slew [list $first $second] Y] [greatest_slew [list $second $first] Y]
} -result {5e-10 5e-10}

test slowest-edge-none {an output with no edge in the results fails} -body {
    greatest_slew [list {outputs {Y {rise {delay 1 slew 3e-10 energy 1}}}}] Z
} -returnCodes error -result {Z has no edge to take a slew from}

set one_point [dict create A [dict create {{} 0 0} {outputs {Y {
    rise {delay 2e-11 slew 3e-11 energy 1e-15} fall {delay 1e-11 slew 2e-11 energy 1e-15}}}}]]

test output-limit {an output pin takes the searched max_capacitance, not the last load} -body {
    liberty::value [output_pin_group Y $inverter $one_point 1 {0.006} {0.1} {Y 0.0892}] max_capacitance
} -result 0.0892

test output-no-limit {an output pin without a searched max_capacitance fails} -body {
    output_pin_group Y $inverter $one_point 1 {0.006} {0.1}
} -returnCodes error -result {no max_capacitance of Y}

# POINT PLAN
test plan-mirrors {the mux's 28 moves a point take 16 runs, each select move sharing its mirror's} -body {
    lassign [plan_points tt [dict get $cell_table mfab_rmux4_1] $load_index] runs points
    set firsts [lmap point $points {lindex $point 6}]
    list [llength $runs] [llength $points] [llength [lsearch -all $firsts fall]]
} -result {784 1372 588}

test plan-mirror-levels {a mirror's input starts high in the shared run, its partner low, the data as its own} -body {
    lassign [plan_points tt [dict get $cell_table mfab_rmux4_1] $load_index] runs points
    set named [dict create]
    foreach run $runs {
        dict set named [dict get $run name] $run
    }
    set wrong 0
    foreach point $points {
        lassign $point input move s l times name first
        lassign $move side partner
        if {$first ne "fall"} {
            continue
        }
        set sources [dict get $named $name sources]
        if {[lindex [dict get $sources v$input] 1] != 1.2 || [lindex [dict get $sources v$partner] 1] != 0} {
            incr wrong
        }
        foreach {pin level} [dict remove $side $input $partner] {
            if {[lindex [dict get $sources v$pin] end] != $level * 1.2} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

# BATCHES
proc batch_run {name stop step {parameters {}}} {
    set run [dict create name $name sources [dict create vA {0 0 1e-9 1.2}] values [dict create cload_Y 2e-15] \
        stop $stop step $step vectors {v(A) v(Y)}]
    if {[llength $parameters]} {
        dict set run parameters $parameters
    }
    return $run
}

test control-alters {a run sets its sources and loads with alter before its transient} -body {
    lrange [control_lines [list [batch_run one 1e-9 1e-11]]] 4 end
} -result {{alter @vA[pwl] = [ 0 0 1e-09 1.2 ]} {alter cload_Y = 2e-15} {tran 1e-12 1e-09 0 1e-11} {wrdata one.txt v(A) v(Y)} {destroy all} quit .endc .end}

test control-parameters {runs are ordered by their parameters, and the circuit is built again only where they change} -body {
    set runs [list [batch_run a 1e-9 1e-11 {start 1.2}] [batch_run b 1e-9 1e-11 {start 0}] \
        [batch_run c 1e-9 1e-11 {start 1.2}]]
    lsearch -all -inline -regexp [control_lines $runs] {^(alterparam|reset|wrdata)}
} -result {{alterparam start=0} reset {wrdata b.txt v(A) v(Y)} {alterparam start=1.2} reset {wrdata a.txt v(A) v(Y)} {wrdata c.txt v(A) v(Y)}}

# Batches written for a number of runs and workers; the fixture is no
# circuit, so the runs fail after the batches are written.
proc deck_count {runs jobs} {
    global scratch
    set list {}
    for {set k 0} {$k < $runs} {incr k} {
        lappend list [batch_run run$k [expr {($k + 1) * 1e-9}] 1e-11]
    }
    set folder [file join $scratch batches_${runs}_$jobs]
    catch {run_batches $folder {{* fixture}} $list $jobs}
    llength [glob -directory $folder batch*]
}

test batches-count {decks: one a worker, one a run where there are fewer runs} -body {
    list [deck_count 3 4] [deck_count 4 4] [deck_count 5 4] [deck_count 12 2] [deck_count 80 4]
} -result {3 4 4 2 4}

test batches-longest-first {the longest runs go first onto the lightest deck} -body {
    # runs of 1, 2, 4, 8, 16 and 32 ns, each costed at its largest steps plus 100
    set runs {}
    foreach k {0 1 2 3 4 5} {
        lappend runs [batch_run run$k [expr {2 ** $k * 1e-9}] 1e-11]
    }
    set folder [file join $scratch batches_lpt]
    catch {run_batches $folder {{* fixture}} $runs 2}
    lmap deck [lsort [glob -directory $folder batch*]] {
        lmap line [lsearch -all -inline [split [read_text [file join $deck runs.txt]] \n] wrdata*] {file tail [lindex $line 1]}
    }
} -result {{run5.txt run0.txt} {run4.txt run3.txt run2.txt run1.txt}}

test batches-twice {two runs of one name fail} -body {
    run_batches [file join $scratch twice] {{* fixture}} [list [batch_run same 1e-9 1e-11] [batch_run same 1e-9 1e-11]] 1
} -returnCodes error -result {two runs are named same}

test batches-none {an empty list of runs fails} -body {
    run_batches [file join $scratch none] {{* fixture}} {} 1
} -returnCodes error -result {no runs for none}

test batches-no-wave {a deck that cannot write a run's waveform fails} -body {
    set run [batch_run lost 1e-10 1e-11]
    dict set run vectors {v(nowhere)}
    dict set run sources {}
    dict set run values {}
    set fixture [list "* resistor and capacitor" "vA A 0 0" "r1 A Y 1k" "c1 Y 0 1f"]
    run_batches [file join $scratch lost] $fixture [list $run] 1
} -returnCodes error -match glob -result {ngspice: Error: no such vector nowhere (in *lost*batch0)}

# MAXIMUM CAPACITANCE FROM THE SEARCH CORNER
proc limits {args} {
    dict merge [dict create -corner tt -cell mfab_inv_1] $args
}

proc ss_library_with {from to} {
    global scratch
    set path [file join $scratch changed_ss.lib]
    set channel [open $path w]
    puts $channel [string map [list $from $to] [read_text [case limits_ss.lib]]]
    close $channel
    return $path
}

test given-none {without a library the load search runs} -body {
    given_capacitance [limits] mfab_inv_1 Y 0.001 0.1
} -result {}

test given-ss {the ss library gives its figure to tt} -body {
    given_capacitance [limits -max-capacitance [case limits_ss.lib]] mfab_inv_1 Y 0.001 0.1
} -result 0.0885918

test given-above-range {a figure just past the search's top load fails} -body {
    given_capacitance [limits -max-capacitance [case limits_ss.lib]] mfab_inv_1 Y 0.001 0.0885917
} -returnCodes error -match glob -result {*gives Y of mfab_inv_1 a max_capacitance of '0.0885918', outside the search's 0.001 to 0.0885917 pF}

test given-zero {a figure of zero fails} -body {
    set path [ss_library_with "max_capacitance : 0.0885918;" "max_capacitance : 0;"]
    given_capacitance [limits -max-capacitance $path] mfab_inv_1 Y 0.001 0.1
} -returnCodes error -match glob -result {*gives Y of mfab_inv_1 a max_capacitance of '0'*}

test given-garbled {a max_capacitance that is no number fails} -body {
    set path [ss_library_with "max_capacitance : 0.0885918;" "max_capacitance : 0.08x;"]
    given_capacitance [limits -max-capacitance $path] mfab_inv_1 Y 0.001 0.1
} -returnCodes error -match glob -result {*gives Y of mfab_inv_1 a max_capacitance of '0.08x'*}

test given-at-ss {a characterisation at the search corner takes no library, even a cell without outputs} -body {
    limits_library [limits -corner ss -cell mfab_tap -max-capacitance [case limits_ss.lib]]
} -returnCodes error -result {the load search runs at ss, so a characterisation there takes no -max-capacitance}

test given-wrong-corner {a library at another supply fails} -body {
    limits_library [limits -max-capacitance [case limits_tt.lib]]
} -returnCodes error -match glob -result {*limits_tt.lib is no library at ss (nom_voltage 1.2)}

test given-wrong-temperature {a library at the search supply and another temperature fails} -body {
    limits_library [limits -max-capacitance [ss_library_with "nom_temperature : 125;" "nom_temperature : 25;"]]
} -returnCodes error -match glob -result {*is no library at ss (nom_temperature 25)}

test given-missing {a library that does not exist fails} -body {
    limits_library [limits -max-capacitance [file join $scratch none.lib]]
} -returnCodes error -match glob -result {there is no Liberty file *none.lib}

test given-no-cell {a library without the cell fails} -body {
    limits_library [limits -cell mfab_none -max-capacitance [case limits_ss.lib]]
} -returnCodes error -match glob -result {*mfab_none*}

test given-no-pin {a library without the output fails} -body {
    given_capacitance [limits -max-capacitance [case limits_ss.lib]] mfab_inv_1 Z 0.001 0.1
} -returnCodes error -match glob -result {*Z*}

# WORKERS
set resistor_capacitor [list "* resistor and capacitor" "vA A 0 pwl(0 0 1 0)" "r1 A Y 1k" "cload_Y Y 0 1f"]

test workers-kept {a second table on the same fixture runs on the same workers} -body {
    set before [dict get $run_count processes]
    set first [run_batches [file join $scratch kept first] $resistor_capacitor \
        [list [batch_run a 1e-9 1e-11] [batch_run b 2e-9 1e-11]] 2]
    set second [run_batches [file join $scratch kept second] $resistor_capacitor \
        [list [batch_run c 1e-9 1e-11] [batch_run d 2e-9 1e-11]] 2]
    list [expr {[dict get $run_count processes] - $before}] \
        [lmap path [concat [dict values $first] [dict values $second]] {file exists $path}]
} -result {2 {1 1 1 1}}

test workers-settings {a worker's deck sets each of its options on a line of its own} -body {
    set record [worker $resistor_capacitor 0 [file join $scratch kept first]]
    lrange [split [string trim [read_text [file join [dict get $record home] deck.sp]]] \n] end-6 end
} -result {.control {set num_threads=1} {set wr_singlescale} {set wr_vecnames} {set noaskquit} .endc .end}

test settings-source {a run that leaves a source of its fixture unset fails} -body {
    set run [batch_run unset 1e-9 1e-11]
    dict set run sources {}
    run_batches [file join $scratch unset_source] $resistor_capacitor [list $run] 1
} -returnCodes error -result {run unset leaves vA of its fixture unset}

test settings-load {a run that leaves a load of its fixture unset fails} -body {
    set run [batch_run unset 1e-9 1e-11]
    dict set run values {}
    run_batches [file join $scratch unset_load] $resistor_capacitor [list $run] 1
} -returnCodes error -result {run unset leaves cload_Y of its fixture unset}

test settings-parameter {a run that leaves a parameter that earlier runs set unset fails} -body {
    set fixture [concat $resistor_capacitor {".param start=0"}]
    run_batches [file join $scratch set_parameter] $fixture [list [batch_run set 1e-9 1e-11 {start 0}]] 1
    run_batches [file join $scratch unset_parameter] $fixture [list [batch_run unset 1e-9 1e-11]] 1
} -returnCodes error -result {run unset leaves start of its fixture unset}

test workers-no-ngspice {a worker whose ngspice does not start fails and leaves the working folder as it was} -body {
    set here [pwd]
    set path $::env(PATH)
    set ::env(PATH) ""
    set failed [catch {worker [concat $resistor_capacitor {"* no ngspice"}] 0 [file join $scratch none batch0]} message]
    set ::env(PATH) $path
    list $failed [string match "ngspice did not start in *" $message] [expr {[pwd] eq $here}]
} -result {1 1 1}

test workers-ended {a worker that ends before its batch's marker fails the batch} -body {
    set deck [file join $scratch ended batch0]
    file mkdir $deck
    run_on_workers [list [list $deck [worker [concat $resistor_capacitor {"* ended"}] 0 $deck] {quit}]]
} -returnCodes error -match glob -result {ngspice failed in *ended*batch0: it ended before its batch was done}

test workers-error {an error in a batch's output fails the batch} -body {
    set deck [file join $scratch error batch0]
    file mkdir $deck
    run_on_workers [list [list $deck [worker $resistor_capacitor 0 $deck] {{alter @vnothing[pwl] = [ 0 0 ]}}]]
} -returnCodes error -match glob -result {ngspice: *(in *error*batch0)}

test workers-closed {closing waits for every worker, and the next table starts new ones} -body {
    close_workers
    set before [dict get $run_count processes]
    run_batches [file join $scratch reopened] $resistor_capacitor [list [batch_run e 1e-9 1e-11]] 1
    close_workers
    expr {[dict get $run_count processes] - $before}
} -result 1

test processor-time {the processor time of this process is a positive number of seconds} -body {
    set seconds [processor_time]
    expr {[string is double -strict $seconds] && $seconds > 0}
} -result 1

# LEAKAGE
test leakage-read {leakage of each state from an ngspice log} -body {
    read_leakage [case leakage_good.log] 2
} -result {3.508036e-11 7.450391e-11}

test leakage-missing {a log that stops before the last state fails} -body {
    read_leakage [case leakage_missing.log] 2
} -returnCodes error -result {ngspice printed no value for leak1}

test leakage-garbled {a garbled value fails} -body {
    read_leakage [case leakage_garbled.log] 2
} -returnCodes error -result {ngspice printed '-nan' for leak1, which is not a number}

test leakage-negative {-0.9 fW passes as noise and -1.1 fW fails} -body {
    read_leakage [case leakage_negative.log] 2
} -returnCodes error -result {leak1 is negative (-1.100000e-15 W)}

# NGSPICE LOGS
test log-clean {a clean transient log passes} -body {
    measure::check_log [read_text [case clean_transient.log]]
} -result {}

test log-error {an unknown subcircuit fails} -body {
    measure::check_log [read_text [case unknown_subckt.log]]
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*}

test log-unknown-command {a command that ngspice does not know fails} -body {
    measure::check_log "ngspice 12 -> noaskquit\nnoaskquit: no such command available in ngspice"
} -returnCodes error -result {ngspice: noaskquit: no such command available in ngspice}

test log-timestep {a transient that gives up fails} -body {
    measure::check_log [read_text [case timestep.log]]
} -returnCodes error -match glob -result {ngspice:*Timestep too small*}

# LOGIC
test logic-senses {senses and side states of an inverter and an AND} -body {
    list [logic::sense {Y !A} A A Y] [logic::sense {X A&B} {A B} A X] \
        [logic::moves {X A&B} {A B} A] [logic::condition {A 0 B 1}]
} -result {negative_unate positive_unate {{{B 1} {}}} !A&B}

test logic-not-unate {an exclusive OR is not unate} -body {
    logic::sense {X A^B} {A B} A X
} -result non_unate

# One-hot selects of a two-input mux: a select moves only with its partner,
# and the data input that no output reads is held low.
set mux2 {Y (A0&S0)|(A1&S1)}
set one_hot {(S0&!S1)|(!S0&S1)}

test logic-one-hot-data {a data input moves under its own select only} -body {
    logic::moves $mux2 {A0 A1 S0 S1} A0 $one_hot
} -result {{{A1 0 S0 1 S1 0} {}}}

test logic-one-hot-select {a select moves with its partner and is not unate} -body {
    list [logic::moves $mux2 {A0 A1 S0 S1} S0 $one_hot] [logic::sense $mux2 {A0 A1 S0 S1} S0 Y $one_hot]
} -result {{{{A0 0 A1 1 S1 1} S1} {{A0 1 A1 0 S1 1} S1}} non_unate}

test logic-one-hot-ends {a move's ends keep one select high} -body {
    list [logic::move_state {A0 1 A1 0 S1 1} S1 S0 0] [logic::move_state {A0 1 A1 0 S1 1} S1 S0 1]
} -result {{A0 1 A1 0 S1 1 S0 0} {A0 1 A1 0 S1 0 S0 1}}

test logic-one-hot-illegal {a state outside the legal set is refused} -body {
    list [logic::allowed $one_hot {S0 1 S1 1}] [logic::allowed $one_hot {S0 0 S1 0}] [logic::allowed $one_hot {S0 0 S1 1}]
} -result {0 0 1}

test logic-legal-garbled {a legal expression with a character it cannot read fails} -body {
    logic::moves $mux2 {A0 A1 S0 S1} S0 {(S0&!S1)|(!S0&S1)$}
} -returnCodes error -match glob -result {cannot evaluate function*}

test logic-legal-unknown-pin {a legal expression naming a pin the cell does not have fails} -body {
    logic::allowed {S0&!S9} {S0 1 S1 0}
} -returnCodes error -match glob -result {cannot evaluate function*}

test logic-ignored-pin-order {the stand-in is the low pin whichever order the pins come in} -body {
    list [logic::moves {Y (A0&S0)|(A1&S1)} {A1 A0 S1 S0} A0 $one_hot] [logic::moves {Y (A1&S1)|(A0&S0)} {S0 S1 A0 A1} A0 $one_hot]
} -result {{{{A1 0 S1 0 S0 1} {}}} {{{S0 1 S1 0 A1 0} {}}}}

# LIBERTY READER
test liberty-round-trip {a written library reads back as the same tree} -body {
    set path [cell_file [file join $scratch round.lib] tt mfab_inv_1 [grid 100 5 5] [grid 200 5 5]]
    expr {[liberty::read $path] eq [liberty::parse [liberty::format_node [liberty::read $path]]]}
} -result 1

test liberty-garbled {an attribute with no semicolon fails} -body {
    liberty::read [case garbled.lib]
} -returnCodes error -match glob -result {*expected ';' after attribute area, found 'pin'}

test liberty-open-string {a string that is never closed fails} -body {
    liberty::parse "library (x) \{ time_unit : \"1ns; \}"
} -returnCodes error -match glob -result {a string opened at character*}

# LIBRARY
test library-join {two cell files of one corner join into one library} -body {
    set first [cell_file [file join $scratch join_a.lib] tt cell_a [grid 100 5 5] [grid 200 5 5]]
    set second [cell_file [file join $scratch join_b.lib] tt cell_b [grid 100 5 5] [grid 200 5 5]]
    set out [file join $scratch joined.lib]
    set status [run_script library.tcl -corner tt -out $out $first $second]
    set library [liberty::read $out]
    list $status [lmap cell [liberty::groups $library cell] {lindex $cell 2}] \
        [liberty::value $library nom_voltage] [llength [liberty::groups $library lu_table_template]]
} -result {{0 {}} {cell_a cell_b} 1.2 1}

test library-corner {a cell file of ss given to the tt library fails and leaves nothing} -body {
    set first [cell_file [file join $scratch corner_a.lib] tt cell_a [grid 100 5 5] [grid 200 5 5]]
    set second [cell_file [file join $scratch corner_b.lib] ss cell_b [grid 100 5 5] [grid 200 5 5]]
    set out [file join $scratch corner.lib]
    list [run_script library.tcl -corner tt -out $out $first $second] [file exists $out]
} -match glob -result {{1 {library: *corner_b.lib has a header unlike the tt library's*}} 0}

test library-twice {a cell given twice fails} -body {
    set first [cell_file [file join $scratch twice.lib] tt cell_a [grid 100 5 5] [grid 200 5 5]]
    run_script library.tcl -corner tt -out [file join $scratch twice_out.lib] $first $first
} -match glob -result {1 {library: cell cell_a of * was given before}}

test library-template {templates of one name with other indices fail} -body {
    set first [cell_file [file join $scratch template_a.lib] tt cell_a [grid 100 5 5] [grid 200 5 5]]
    set second [cell_file [file join $scratch template_b.lib] tt cell_b [grid 100 5 5] [grid 200 5 5] \
        {0.01 0.04 0.15 0.5 1.5} {0.001 0.005 0.02 0.06 0.3}]
    run_script library.tcl -corner tt -out [file join $scratch template_out.lib] $first $second
} -match glob -result {1 {library: lu_table_template (delay_x1) of * differs from that of an earlier file}}

test library-missing {a missing cell file fails} -body {
    run_script library.tcl -corner tt -out [file join $scratch missing_out.lib] [file join $scratch none.lib]
} -match glob -result {1 {library: there is no Liberty file *none.lib}}

# VERILOG
test verilog-middle {the specify delays are the middle entries of 5 by 5 tables} -body {
    set library [cell_file [file join $scratch middle.lib] tt mfab_inv_1 [grid 100 5 5] [grid 200 5 5]]
    set out [file join $scratch middle.v]
    list [run_script verilog.tcl -liberty $library -cell mfab_inv_1 -out $out] \
        [lsearch -inline -all -regexp [split [read_text $out] \n] {=>|^  // middle}]
} -result {{0 {}} {{  // middle entries of cell_rise and cell_fall, at slew 0.15 ns and load 0.02 pF} {    (A => Y) = (122, 222);}}}

test verilog-even {a 4 by 4 table gives its lower middle entry} -body {
    set library [cell_file [file join $scratch even.lib] tt mfab_inv_1 [grid 100 4 4] [grid 200 4 4] \
        {0.01 0.04 0.15 0.5} {0.001 0.005 0.02 0.06}]
    set out [file join $scratch even.v]
    run_script verilog.tcl -liberty $library -cell mfab_inv_1 -out $out
    lsearch -inline -regexp [split [read_text $out] \n] {=>}
} -result {    (A => Y) = (111, 211);}

test verilog-missing-cell {a cell that the library lacks fails and leaves nothing} -body {
    set library [cell_file [file join $scratch lacking.lib] tt mfab_inv_1 [grid 100 5 5] [grid 200 5 5]]
    set out [file join $scratch lacking.v]
    list [run_script verilog.tcl -liberty $library -cell mfab_nand2_1 -out $out] [file exists $out]
} -result {{1 {verilog: no cell (mfab_nand2_1) in library (mfab_inv_1_tt)}} 0}

test verilog-no-logic {a cell with no signal pins gets its supply ports only} -body {
    set cell [liberty::group cell mfab_tap [list [liberty::attribute area 3.2256] \
        [liberty::group pg_pin VDD [list [liberty::attribute pg_type primary_power]]] \
        [liberty::group pg_pin VSS [list [liberty::attribute pg_type primary_ground]]]]]
    set library [file join $scratch tap.lib]
    liberty::write $library [liberty::library mfab_tap_tt tt 1.2 25 {} [list $cell]]
    set out [file join $scratch tap.v]
    run_script verilog.tcl -liberty $library -cell mfab_tap -out $out
    lsearch -inline -all -regexp [split [read_text $out] \n] {^(module|  inout)}
} -result {{module mfab_tap (VDD, VSS);} {  inout VDD;} {  inout VSS;}}

# COMMAND LINES
test options-unknown {an unknown flag fails} -body {
    run_script verilog.tcl -liberty none.lib -cell mfab_inv_1 -out none.v -colour red
} -match glob -result {1 {*unknown option -colour*}}

test options-stray-word {a word that is no flag fails where the script takes no files} -body {
    run_script verilog.tcl stray -liberty none.lib -cell mfab_inv_1 -out none.v
} -match glob -result {1 {*unknown option stray*}}

test options-no-value {a flag at the end with no value fails} -body {
    run_script library.tcl -corner tt -out
} -match glob -result {1 {*-out needs a value*}}

test options-missing {a missing flag fails} -body {
    run_script char.tcl -corner tt -cell mfab_inv_1 -out none.lib
} -match glob -result {1 {*missing -netlist*}}

test options-no-files {a library with no cell files fails} -body {
    run_script library.tcl -corner tt -out none.lib
} -match glob -result {1 {*no cell Liberty files given*}}

test options-jobs {a job count of zero fails} -body {
    run_script char.tcl -corner tt -cell mfab_inv_1 -netlist none.spice -out none.lib -jobs 0
} -match glob -result {1 {*-jobs takes a count of at least 1*}}

# CHARACTERISER
test char-no-netlist {a missing netlist fails, names the cell and corner, and removes an old Liberty} -body {
    set out [file join $scratch char tt mfab_inv_1.lib]
    file mkdir [file dirname $out]
    close [open $out w]
    list [run_script char.tcl -corner tt -cell mfab_inv_1 -netlist [file join $scratch none.spice] -out $out] \
        [file exists $out]
} -match glob -result {{1 {char: mfab_inv_1 at tt: there is no netlist *none.spice}} 0}

test char-ngspice-fails {a netlist whose models no kit holds fails in ngspice and leaves no Liberty} -body {
    set out [file join $scratch char tt mfab_inv_1.lib]
    list [run_script char.tcl -corner tt -cell mfab_inv_1 -netlist [case nokit_inverter.spice] -out $out -jobs 2] \
        [file exists $out]
} -match glob -result {{1 {char: mfab_inv_1 at tt: ngspice*}} 0}

test char-port {a netlist port that the cell table lacks fails} -body {
    run_script char.tcl -corner tt -cell mfab_inv_1 -netlist [case extra_port.spice] \
        -out [file join $scratch char tt mfab_inv_1.lib]
} -result {1 {char: mfab_inv_1 at tt: port VNW of the netlist is not a pin of the cell table}}

test char-corner {a corner that the table lacks fails} -body {
    run_script char.tcl -corner hot -cell mfab_inv_1 -netlist [case nokit_inverter.spice] \
        -out [file join $scratch char hot mfab_inv_1.lib]
} -result {1 {char: mfab_inv_1 at hot: no corner hot in the corner table}}

# LEGAL INPUTS
# The characteriser and signoff each hold the mux's one-hot rule, so the two
# must allow exactly the same states.
proc toml_legal {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\\\[\\\[cell\\\]\\\]\\s*name = \"$cell\"\[^\\\[\]*?legal = \"(\[^\"\]+)\"" $text -> legal]} {
        error "$path gives $cell no legal expression"
    }
    return $legal
}

test legal-same-in-signoff {the mux's legal states agree with signoff's configuration} -body {
    set ours [dict get $cell_table mfab_rmux4_1 legal]
    set theirs [string map {" " ""} [toml_legal [file join $root signoff mfab.toml] mfab_rmux4_1]]
    set differ {}
    foreach state [logic::states {S0 S1 S2 S3}] {
        if {[logic::allowed $ours $state] != [logic::allowed $theirs $state]} {
            lappend differ $state
        }
    }
    list [llength [lmap state [logic::states {S0 S1 S2 S3}] {expr {[logic::allowed $ours $state] ? 1 : [continue]}}]] $differ
} -result {4 {}}

test legal-missing {a cell without a legal expression in the configuration fails} -body {
    toml_legal [file join $root signoff mfab.toml] mfab_inv_1
} -returnCodes error -match glob -result {*gives mfab_inv_1 no legal expression}

cleanupTests
