package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases constraints]
set scratch [file join $root build tests constraints]
file delete -force $scratch
file mkdir $scratch

source [file join $root char constraint_test.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1

set netlist [file join $root build extracted mfab_mmff_1.spice]
set workers 4

# HELPERS
proc case {name} {
    global cases
    return [file join $cases $name]
}

proc built {corner} {
    global root
    return [file join $root build lib mfab_$corner.lib]
}

proc figures {name} {
    return [constraint::read_figures [case $name]]
}

proc tables {name} {
    return [constraint::read_tables [case $name]]
}

proc middle {library type constraint} {
    return [dict get $library tables $type $constraint value]
}

# Runs a Tcl script and returns its exit status and its output.
proc run_script {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $code"}]
    }
    return [list $status $output]
}

proc constraint_test {args} {
    global root
    return [run_script [file join $root char constraint_test.tcl] {*}$args]
}

proc ns {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# JUDGING
# Hand-written figures at 1.2 V with the clock at 7 ns and a reference
# CLK-to-Q of 100 ps.
test judge-works {Q on its rail, on time and steady works} -body {
    constraint::judge [figures works.log] 1.2 1 100e-12
} -result {}

test judge-end-inside-high {Q ending 9.9% below its high rail is captured} -body {
    constraint::judge [figures end_inside_high.log] 1.2 1 100e-12
} -result {}

test judge-end-outside-high {Q ending 10.1% below its high rail is a wrong value} -body {
    constraint::judge [figures end_outside_high.log] 1.2 1 100e-12
} -result {{wrong value, Q ends 10.1% of the swing from its rail}}

test judge-end-inside-low {Q ending 9.9% above its low rail is captured} -body {
    constraint::judge [figures end_inside_low.log] 1.2 0 100e-12
} -result {}

test judge-end-outside-low {Q ending 10.1% above its low rail is a wrong value} -body {
    constraint::judge [figures end_outside_low.log] 1.2 0 100e-12
} -result {{wrong value, Q ends 10.1% of the swing from its rail}}

test judge-glitch-inside {a glitch of 0.49 of the swing after the last crossing passes} -body {
    constraint::judge [figures glitch_inside.log] 1.2 0 100e-12
} -result {}

test judge-glitch-outside {a glitch of 0.51 of the swing after the last crossing is a disturbance} -body {
    constraint::judge [figures glitch_outside.log] 1.2 0 100e-12
} -result {{glitch of 0.510 of the swing}}

test judge-late-inside {CLK-to-Q 4.9% late is on time} -body {
    constraint::judge [figures late_inside.log] 1.2 1 100e-12
} -result {}

test judge-late-outside {CLK-to-Q 5.1% late is a disturbance} -body {
    constraint::judge [figures late_outside.log] 1.2 1 100e-12
} -result {{CLK-to-Q 5.1% late}}

test judge-no-crossing {a Q that never crosses its middle after the edge is disturbed} -body {
    constraint::judge [figures no_crossing.log] 1.2 1 100e-12
} -result {{no 50% crossing of Q}}

test judge-wrong-sense {figures of a rising Q judged against a low rail fail} -body {
    constraint::judge [figures works.log] 1.2 0 100e-12
} -result {{wrong value, Q ends 100.0% of the swing from its rail}}

test before-set-up {Q 9.9% from its old rail before the edge sets the run up} -body {
    constraint::check_before [figures set_up.log] 1.2 0
} -result {}

test before-not-set-up {Q 10.1% from its old rail before the edge fails the run} -body {
    constraint::check_before [figures not_set_up.log] 1.2 0
} -returnCodes error -result {Q is at 0.121 V before the capture edge, not at its old level, so the run tests no capture}

# FIGURES
test figures-read {a log reads into its figures} -body {
    set read [figures works.log]
    list [dict get $read clock_time] [dict get $read q_last] [dict get $read q_low]
} -result {7e-9 7.1e-9 0.61}

test figures-no-crossing {a q_last that ngspice could not find reads as empty} -body {
    dict get [figures no_crossing.log] q_last
} -result {}

test figures-missing-file {a missing log fails} -body {
    figures no_such.log
} -returnCodes error -match glob -result {there is no ngspice log *no_such.log}

test figures-garbled {a garbled figure fails} -body {
    figures garbled_figure.log
} -returnCodes error -result {ngspice printed '1.2O0000e+00' for q_end, which is not a number}

test figures-missing {a figure ngspice did not print fails} -body {
    figures missing_figure.log
} -returnCodes error -result {ngspice printed no q_high}

test figures-twice {a figure printed twice fails} -body {
    figures twice_figure.log
} -returnCodes error -result {ngspice printed q_end twice}

test figures-aborted {a log of an aborted transient fails though it holds every figure} -body {
    figures timestep.log
} -returnCodes error -match glob -result {ngspice: doAnalyses: TRAN:  Timestep too small*}

test figures-other-failed {a failed measurement other than q_last fails} -body {
    figures other_failed.log
} -returnCodes error -match glob -result {ngspice: Error: measure  q_low  min(TRIG)*}

test figures-other-failed-quiet {a failed measurement other than q_last fails without an error line} -body {
    figures other_failed_quiet.log
} -returnCodes error -result {ngspice could not measure q_low}

# FIGURES BY MODE
# Hand-written logs of two flip-flops: mode 01 captures and mode 00 does not.
test figures-mode-single {the single-edge flip-flop's figures read apart from mode 00's} -body {
    set read [constraint::read_figures [case two_modes.log] 01]
    list [dict get $read clock_time] [dict get $read q_end] [dict get $read q_last] [dict get $read q_low]
} -result {7e-9 1.2 7.1e-9 1.19}

test figures-mode-00 {mode 00's figures read apart, its missing crossing empty} -body {
    set read [constraint::read_figures [case two_modes.log] 00]
    list [dict get $read clock_time] [dict get $read q_end] [dict get $read q_last] [dict get $read q_high]
} -result {7e-9 0.005 {} 0.00086}

test figures-mode-other-crossing {a missing crossing of the single-edge flip-flop leaves mode 00's crossing} -body {
    list [dict get [constraint::read_figures [case two_modes_other.log] 10] q_last] \
        [dict get [constraint::read_figures [case two_modes_other.log] 00] q_last]
} -result {{} 7.12e-9}

test figures-mode-missing {a figure of mode 00 that ngspice did not print fails} -body {
    constraint::read_figures [case two_modes_missing.log] 00
} -returnCodes error -result {ngspice printed no q_high_00}

test figures-mode-garbled {a garbled figure of mode 00 fails} -body {
    constraint::read_figures [case two_modes_garbled.log] 00
} -returnCodes error -result {ngspice printed '5.0O0000e-03' for q_end_00, which is not a number}

test figures-mode-absent {a mode the log does not hold fails} -body {
    constraint::read_figures [case two_modes.log] 10
} -returnCodes error -result {ngspice printed no q_before_10}

test figures-mode-bare {the bare names of a single flip-flop are not read as a mode's} -body {
    constraint::read_figures [case works.log] 01
} -returnCodes error -result {ngspice printed no q_before_01}

# CHECK POINTS
test offsets-setup-negative {a setup of -100 ps works at 98 ps after the edge and is disturbed at 130 ps} -body {
    lmap offset [constraint::offsets setup -100e-12] {ns $offset}
} -result {0.098 0.13}

test offsets-setup-positive {a setup of 100 ps works at 102 ps before the edge and is disturbed at 70 ps} -body {
    lmap offset [constraint::offsets setup 100e-12] {ns $offset}
} -result {-0.102 -0.07}

test offsets-hold {a hold of 400 ps works at 402 ps and is disturbed at 280 ps} -body {
    lmap offset [constraint::offsets hold 400e-12] {ns $offset}
} -result {0.402 0.28}

test offsets-hold-negative {a hold of -50 ps works at -48 ps and is disturbed at -65 ps} -body {
    lmap offset [constraint::offsets hold -50e-12] {ns $offset}
} -result {-0.048 -0.065}

# JUDGING A POINT
# The safe side must work in both modes and the short side disturb at least
# one of them.
proc point {works_single short_single works_dual short_dual} {
    constraint::problems [dict create \
        01 [dict create works $works_single short $short_single] \
        00 [dict create works $works_dual short $short_dual]]
}

test point-both-disturbed {works in both modes and disturbed short in both passes} -body {
    point {} {{no 50% crossing of Q}} {} {{no 50% crossing of Q}}
} -result {}

test point-single-disturbed {works in both modes and disturbed short in the single-edge mode only passes} -body {
    point {} {{CLK-to-Q 7.1% late}} {} {}
} -result {}

test point-00-disturbed {works in both modes and disturbed short in mode 00 only passes} -body {
    point {} {} {} {{CLK-to-Q 7.1% late}}
} -result {}

test point-none-disturbed {not disturbed short in either mode fails} -body {
    point {} {} {} {}
} -result {{not disturbed 30% short of the Liberty value in either mode}}

test point-safe-disturbed-00 {disturbed on the safe side in mode 00 alone fails} -body {
    point {} {{CLK-to-Q 7.1% late}} {{CLK-to-Q 5.1% late}} {{no 50% crossing of Q}}
} -result {{disturbed 2 ps on the safe side of the Liberty value in mode 00}}

test point-safe-disturbed-single {disturbed on the safe side in the single-edge mode alone fails} -body {
    point {{CLK-to-Q 5.1% late}} {{no 50% crossing of Q}} {} {{CLK-to-Q 7.1% late}}
} -result {{disturbed 2 ps on the safe side of the Liberty value in mode 01}}

test point-all-wrong {disturbed on the safe side in both modes and short in neither names all three} -body {
    point {{CLK-to-Q 5.1% late}} {} {{CLK-to-Q 5.2% late}} {}
} -result {{disturbed 2 ps on the safe side of the Liberty value in mode 01} {disturbed 2 ps on the safe side of the Liberty value in mode 00} {not disturbed 30% short of the Liberty value in either mode}}

test point-no-mode {a point without any mode judged fails} -body {
    constraint::problems {}
} -returnCodes error -result {no mode was judged}

test point-garbled {a mode without its short outcome fails} -body {
    constraint::problems {01 {works {}}}
} -returnCodes error -match glob -result {key "short" not known in dictionary}

# STIMULUS
# Middles of the ramps of a source, in ns, as the deck writes them.
proc middles {deck source} {
    regexp -line "^v$source $source 0 pwl\\((.*)\\)$" [read_text $deck] -> points
    set result {}
    foreach {t0 v0 t1 v1} [lrange $points 2 end] {
        lappend result [format %.6g [expr {($t0 + $t1) / 2 * 1e9}]] [format %g $v1]
    }
    return $result
}

proc stimulus_deck {kind edge data offset} {
    global scratch netlist
    set folder [file join $scratch stimulus_${kind}_${edge}_$data]
    set run [dict create kind $kind edge $edge data $data data_slew 0.2e-9 clock_slew 0.6e-9 \
        offset $offset title "stimulus test"]
    constraint::deck $folder tt $netlist {D CLK MA MB Q VDD VSS} $run
    return [file join $folder deck.sp]
}

proc stimulus {kind edge data offset} {
    set deck [stimulus_deck $kind $edge $data $offset]
    set modes [lsort [regexp -all -inline -line {^vm[ab]_[0-9]+ .*$} [read_text $deck]]]
    return [list [middles $deck CLK] [middles $deck D] $modes]
}

# Times in ns at which each flip-flop's figures are taken or end.
proc judged_times {deck} {
    set result {}
    foreach {line name time} [regexp -all -inline -line {^meas tran (q_[a-z]+_[0-9]+) .*(?:at|to)=(\S+)$} [read_text $deck]] {
        lappend result $name [format %.6g [expr {$time * 1e9}]]
    }
    return $result
}

test stimulus-setup-rising {setup of a rising D at the rising edge: CLK rises at 1 and 7 ns, D rises at the offset, in modes 01 and 00} -body {
    stimulus setup rising rise 0.1e-9
} -result {{1 1.2 4 0 7 1.2 10 0} {7.1 1.2} {{vma_00 ma_00 0 0} {vma_01 ma_01 0 0} {vmb_00 mb_00 0 0} {vmb_01 mb_01 0 1.2}}}

test stimulus-hold-falling {hold of a falling D at the falling edge: D rises 1.6 ns before the edge and falls at the offset, in modes 10 and 00} -body {
    stimulus hold falling fall 0.4e-9
} -result {{1 0 4 1.2 7 0 10 1.2} {5.4 1.2 7.4 0} {{vma_00 ma_00 0 0} {vma_10 ma_10 0 1.2} {vmb_00 mb_00 0 0} {vmb_10 mb_10 0 0}}}

test stimulus-flip-flops {the two flip-flops share CLK and D and each has its own Q load} -body {
    lsort [regexp -all -inline -line {^(?:xflop|cload)_.*$} [read_text [stimulus_deck setup rising rise 0.1e-9]]]
} -result {{cload_00 q_00 0 2e-15} {cload_01 q_01 0 2e-15} {xflop_00 D CLK ma_00 mb_00 q_00 VDD VSS mfab_mmff_1} {xflop_01 D CLK ma_01 mb_01 q_01 VDD VSS mfab_mmff_1}}

test stimulus-windows {mode 01 is judged to 11 ns, past the other edge at 10 ns, and mode 00 up to the start of that edge's 1 ns ramp} -body {
    judged_times [stimulus_deck setup rising rise 0.1e-9]
} -result {q_before_01 6.5 q_end_01 11 q_last_01 11 q_low_01 11 q_high_01 11 q_before_00 6.5 q_end_00 9.5 q_last_00 9.5 q_low_00 9.5 q_high_00 9.5}

test stimulus-windows-falling {on the falling edge the single-edge mode is 10} -body {
    judged_times [stimulus_deck hold falling fall 0.4e-9]
} -result {q_before_10 6.5 q_end_10 11 q_last_10 11 q_low_10 11 q_high_10 11 q_before_00 6.5 q_end_00 9.5 q_last_00 9.5 q_low_00 9.5 q_high_00 9.5}

test stimulus-clear-inside {a change of D 1.31 ns after the edge before the capture is kept} -body {
    lindex [stimulus setup rising rise -1.69e-9] 1
} -result {5.31 1.2}

test stimulus-clear-outside {a change of D 1.29 ns after the edge before the capture fails, since mode 00 may still capture it} -body {
    stimulus setup rising rise -1.71e-9
} -returnCodes error -result {a change of D 1.29 ns after the edge before the capture lies within 1.3 ns of it, where mode 00 may still capture it}

test stimulus-outside {an offset past the other edge after the capture fails} -body {
    stimulus hold rising rise 2.9e-9
} -returnCodes error -result {an offset of 2.9 ns puts a change of D outside the run}

# SWEEP
test latest-pass-first {the latest passing change wins, given earliest first} -body {
    constraint::latest_pass {1e-10 1 1.2e-10 1 1.3e-10 0}
} -result 1.2e-10

test latest-pass-last {the latest passing change wins, given latest first} -body {
    constraint::latest_pass {1.3e-10 0 1.2e-10 1 1e-10 1}
} -result 1.2e-10

test latest-pass-none {a sweep without a passing change fails} -body {
    constraint::latest_pass {1e-10 0 1.2e-10 0}
} -returnCodes error -result {no change in the sweep passes}

test worse-latest-single {the earlier latest pass wins when it is the single-edge mode's} -body {
    constraint::worse_latest {01 1.1e-10 00 1.2e-10}
} -result 1.1e-10

test worse-latest-00 {the earlier latest pass wins when it is mode 00's} -body {
    constraint::worse_latest {01 1.2e-10 00 1.1e-10}
} -result 1.1e-10

test worse-latest-none {a sweep without any mode fails} -body {
    constraint::worse_latest {}
} -returnCodes error -result {no mode was swept}

test worse-latest-garbled {a latest pass that is not a number fails} -body {
    constraint::worse_latest {01 1.2e-10 00 1.1e-1O}
} -returnCodes error -result {the latest passing change of mode 00 is '1.1e-1O', not a number}

test compare-inside {a sweep 2.0 ps from the Liberty value agrees} -body {
    constraint::compare_sweep 0.121e-9 -0.123e-9
} -result 1

test compare-outside {a sweep 2.1 ps from the Liberty value does not agree} -body {
    constraint::compare_sweep 0.1209e-9 -0.123e-9
} -result 0

test compare-outside-early {a sweep 2.1 ps early of the Liberty value does not agree} -body {
    constraint::compare_sweep 0.1251e-9 -0.123e-9
} -result 0

# LIBERTY INPUTS
test liberty-valid {the middle entries and slews of all eight tables are read} -body {
    set library [tables valid.lib]
    set result {}
    foreach type {setup_rising hold_rising setup_falling hold_falling} {
        foreach constraint {rise_constraint fall_constraint} {
            set entry [dict get $library tables $type $constraint]
            lappend result [ns [dict get $entry value]] [ns [dict get $entry data_slew]] [ns [dict get $entry clock_slew]]
        }
    }
    set result
} -result {-0.111 0.2 0.3 -0.112 0.2 0.3 0.121 0.2 0.3 0.122 0.2 0.3 -0.211 0.25 0.3 -0.212 0.2 0.3 0.221 0.2 0.3 0.222 0.2 0.3}

test liberty-missing {a missing Liberty fails} -body {
    tables no_such.lib
} -returnCodes error -match glob -result {there is no Liberty file *no_such.lib}

test liberty-garbled {a Liberty with a lost semicolon fails} -body {
    tables garbled.lib
} -returnCodes error -match glob -result {*garbled.lib is garbled: line 29: expected ';' after attribute when, found 'rise_constraint'}

test liberty-unclosed {a Liberty cut short fails} -body {
    tables unclosed.lib
} -returnCodes error -match glob -result {*unclosed.lib is garbled: the file ends where '\}' belongs to close group library}

test liberty-no-cell {a Liberty without mfab_mmff_1 fails} -body {
    tables no_cell.lib
} -returnCodes error -match glob -result {*no_cell.lib: it holds no cell mfab_mmff_1}

test liberty-no-timing {a Liberty without the hold_falling timing fails} -body {
    tables no_timing.lib
} -returnCodes error -match glob -result {*no_timing.lib: no hold_falling timing on pin D of mfab_mmff_1}

test liberty-no-table {a Liberty without one of the eight tables fails} -body {
    tables no_table.lib
} -returnCodes error -match glob -result {*no_table.lib: no fall_constraint in setup_falling on pin D of mfab_mmff_1}

test liberty-short-row {a table with a row of two entries fails} -body {
    tables short_row.lib
} -returnCodes error -match glob -result {*short_row.lib: hold_rising fall_constraint has a row of 2 entries, not 3}

test liberty-two-rows {a table of two rows fails} -body {
    tables two_rows.lib
} -returnCodes error -match glob -result {*two_rows.lib: hold_falling fall_constraint has 2 rows, not 3}

test liberty-four-by-four {a consistent 4 by 4 table fails} -body {
    tables four_by_four.lib
} -returnCodes error -match glob -result {*four_by_four.lib: setup_rising rise_constraint has 4 points in index_1, not 3}

test liberty-non-numeric {a value that is not a number fails} -body {
    tables non_numeric.lib
} -returnCodes error -match glob -result {*non_numeric.lib: setup_rising rise_constraint holds '-0.11l', which is not a number}

test liberty-swapped-template {a template with the clock slew first fails} -body {
    tables swapped_template.lib
} -returnCodes error -match glob -result {*swapped_template.lib: template constraint_3x3 has variable_1 related_pin_transition, not constrained_pin_transition}

test liberty-twice {two hold_rising timings fail} -body {
    tables twice.lib
} -returnCodes error -match glob -result {*twice.lib: 2 copies of hold_rising timing on pin D of mfab_mmff_1}

test liberty-wrong-when {a falling-edge setup under the rising edge's mode fails} -body {
    tables wrong_when.lib
} -returnCodes error -match glob -result {*wrong_when.lib: setup_falling on pin D holds when "!MA", not "!MB"}

test liberty-unit {a Liberty in picoseconds fails} -body {
    tables ps_unit.lib
} -returnCodes error -match glob -result {*ps_unit.lib: its time unit is 1ps, not 1ns}

test liberty-corner {a tt Liberty checked at ss fails} -body {
    constraint::check_corner [tables valid.lib] ss valid.lib
} -returnCodes error -result {valid.lib is characterised at 1.2 V and 25 C, not at the ss corner's 1.08 V and 125 C}

# NETLIST
test netlist-no-cell {a netlist without mfab_mmff_1 fails} -body {
    constraint::netlist_ports [case inverter_only.spice]
} -returnCodes error -match glob -result {*inverter_only.spice holds no subcircuit mfab_mmff_1}

test netlist-missing-port {a netlist whose mfab_mmff_1 lacks MB fails} -body {
    constraint::netlist_ports [case missing_port.spice]
} -returnCodes error -match glob -result {mfab_mmff_1 in *missing_port.spice has the ports D CLK MA Q VDD VSS, not D CLK MA MB Q VDD VSS}

# COMMAND LINE
test command-no-netlist {a missing netlist fails before any run} -body {
    constraint_test -liberty [case valid.lib] -corner tt -netlist [case no_such.spice] -work [file join $scratch no_netlist]
} -match glob -result {2 {constraint_test: there is no netlist *no_such.spice}}

test command-garbled {a garbled Liberty fails with its message} -body {
    constraint_test -liberty [case garbled.lib] -corner tt -netlist $netlist -work [file join $scratch garbled]
} -match glob -result {2 {constraint_test: *garbled.lib is garbled: line 29:*}}

test command-missing-flag {a missing -work fails with the usage} -body {
    constraint_test -liberty [case valid.lib] -corner tt -netlist $netlist
} -result {2 {constraint_test: missing -work; usage: tclsh char/constraint_test.tcl -liberty FILE -corner tt|ss -netlist FILE -work FOLDER ?-jobs N? ?-check tables|sweep?}}

# Runs the constraint test with the given search path for ngspice.
proc constraint_test_on_path {path args} {
    global root
    set status [catch {exec env PATH=$path [info nameofexecutable] [file join $root char constraint_test.tcl] {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $code"}]
    }
    return [list $status $output]
}

test command-no-ngspice {a machine without ngspice fails} -body {
    constraint_test_on_path /usr/bin:/bin -liberty [case valid.lib] -corner tt -netlist $netlist \
        -work [file join $scratch no_ngspice] -jobs 1
} -match glob -result {2 {constraint_test: ngspice does not start in *}}

test command-crashing-ngspice {an ngspice run that exits with an error fails} -body {
    constraint_test_on_path [case crashing_ngspice]:$env(PATH) -liberty [case valid.lib] -corner tt -netlist $netlist \
        -work [file join $scratch crashing] -jobs 1
} -match glob -result {2 {constraint_test: ngspice failed in *child process exited abnormally}}

test command-silent-ngspice {an ngspice run that prints no figures fails} -body {
    constraint_test_on_path [case silent_ngspice]:$env(PATH) -liberty [case valid.lib] -corner tt -netlist $netlist \
        -work [file join $scratch silent] -jobs 1
} -match glob -result {2 {constraint_test: ngspice printed no clock_time (in *)}}

# FAULT
test fault-flips-one-entry {the setup_sign fault flips the sign of setup_rising rise_constraint [1][1] and nothing else} -body {
    set copy [file join $scratch flipped.lib]
    file copy -force [case valid.lib] $copy
    lassign [run_script [file join $root tests faults setup_sign.tcl] $copy] status output
    set before [split [read_text [case valid.lib]] \n]
    set after [split [read_text $copy] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [string trim $new " \\"]
        }
    }
    list $status [ns [middle [constraint::read_tables $copy] setup_rising rise_constraint]] $changed
} -result {0 0.111 {{"0.9, 0.111, 0.9",}}}

test fault-no-cell {the setup_sign fault fails on a Liberty without mfab_mmff_1} -body {
    set copy [file join $scratch fault_no_cell.lib]
    file copy -force [case no_cell.lib] $copy
    run_script [file join $root tests faults setup_sign.tcl] $copy
} -result {1 {setup_sign: no cell (mfab_mmff_1)}}

test fault-flips-whole-table {with "all", every entry of the named cell's setup table flips and nothing else} -body {
    set copy [file join $scratch flipped_all.lib]
    file copy -force [case valid.lib] $copy
    lassign [run_script [file join $root tests faults setup_sign.tcl] $copy mfab_mmff_1 setup_rising all] status output
    set before [split [read_text [case valid.lib]] \n]
    set after [split [read_text $copy] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [string trim $new " \\,"]
        }
    }
    list $status $changed
} -result {0 {{"-0.9, -0.9, -0.9"} {"-0.9, 0.111, -0.9"} {"-0.9, -0.9, -0.9"}}}

test fault-bad-last-word {a last word other than "all" fails} -body {
    set copy [file join $scratch fault_bad_word.lib]
    file copy -force [case valid.lib] $copy
    run_script [file join $root tests faults setup_sign.tcl] $copy mfab_mmff_1 setup_rising most
} -result {1 {setup_sign: usage: tclsh tests/faults/setup_sign.tcl LIBERTY ?CELL TIMING_TYPE ?all??}}

test fault-no-timing-type {a timing type the cell does not have fails} -body {
    set copy [file join $scratch fault_no_type.lib]
    file copy -force [case valid.lib] $copy
    run_script [file join $root tests faults setup_sign.tcl] $copy mfab_mmff_1 recovery_rising all
} -result {1 {setup_sign: no recovery_rising timings}}

# BUILT LIBERTY
# Each corner's library must hold mfab_mmff_1; the test fails when it does not.
proc built_check {corner} {
    global scratch netlist workers
    lassign [constraint_test -liberty [built $corner] -corner $corner -netlist $netlist \
        -work [file join $scratch $corner] -jobs $workers] status output
    set lines [split $output \n]
    set passed [llength [lsearch -all -regexp $lines {^(setup|hold)_(rising|falling) (rise|fall)_constraint .*: pass$}]]
    if {$status != 0 || $passed != 8} {
        return "exit $status, $passed tables pass:\n$output"
    }
    return "$passed tables pass"
}

test built-tt {the constraint test passes on the built Liberty at tt} -body {
    built_check tt
} -result {8 tables pass}

test built-ss {the constraint test passes on the built Liberty at ss} -body {
    built_check ss
} -result {8 tables pass}

# MODE 00 IN SIMULATION
# The case holds the committed single-edge entries at the fastest slews at tt
# as its middle entries. There mode 00 samples about 10 ps later than mode
# 10, so hold_falling rise_constraint (443.1 ps) works in mode 10 at the
# value plus 2 ps and not in mode 00.
test mode-00-short-hold {a hold_falling entry taken from mode 10 alone is disturbed 2 ps on the safe side in mode 00} -body {
    set result [constraint::check_tables [case single_edge_hold.lib] tt $netlist [file join $scratch single_edge_hold] \
        $workers {{hold_falling rise_constraint}}]
    set line [lindex [dict get $result lines] 0]
    list [dict get $result failed] [dict get $result runs] [regexp {: mode 10 [^;]*, 2 ps safe works } $line] \
        [lindex [split $line :] end]
} -result {1 3 1 { FAIL, disturbed 2 ps on the safe side of the Liberty value in mode 00}}

# SWEEP COMPARISON
# A plain 1 ps sweep around setup_rising rise_constraint [1][1] at tt in
# modes 01 and 00, run once and shared by the comparisons below.
proc sweep_result {} {
    global sweep scratch netlist workers
    if {![info exists sweep]} {
        set sweep [constraint::sweep [built tt] tt $netlist [file join $scratch sweep] $workers]
    }
    return $sweep
}

test sweep-tt {the worse mode's latest passing change of the sweep lies within 2 ps of setup_rising rise_constraint} -body {
    set result [sweep_result]
    list [dict get $result runs] [dict keys [dict get $result latests]] [dict get $result pass]
} -result {42 {01 00} 1}

test sweep-other-edge {the sweep does not agree with the falling edge's setup of a rising D} -body {
    constraint::compare_sweep [dict get [sweep_result] latest] \
        [middle [constraint::read_tables [built tt]] setup_falling rise_constraint]
} -result 0

test sweep-other-sense {the sweep does not agree with the setup of a falling D} -body {
    constraint::compare_sweep [dict get [sweep_result] latest] \
        [middle [constraint::read_tables [built tt]] setup_rising fall_constraint]
} -result 0

test sweep-flipped-sign {the sweep does not agree with its own Liberty value of the other sign} -body {
    constraint::compare_sweep [dict get [sweep_result] latest] \
        [expr {-[middle [constraint::read_tables [built tt]] setup_rising rise_constraint]}]
} -result 0

cleanupTests
