package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/compare_liberty
set scratch build/tests/compare_liberty
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The tiny library with each text of changes replaced by the next, written
# under name. Every text must occur exactly once, so a change cannot miss.
proc variant {name changes} {
    global cases scratch
    set text [read_text $cases/tiny.lib]
    foreach {from to} $changes {
        set count [llength [regexp -all -inline -indices ***=$from $text]]
        if {$count != 1} {
            error "'$from' occurs $count times in tiny.lib"
        }
        set text [string map [list $from $to] $text]
    }
    set path $scratch/$name.lib
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the script and returns its exit status and its lines of output.
proc compare_run {reference new args} {
    set status [catch {exec [info nameofexecutable] char/compare_liberty.tcl \
        -reference $reference -new $new {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $code"}]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $lines]
}

# Exit status and last line of a run against the tiny library.
proc against_tiny {new args} {
    global cases
    lassign [compare_run $cases/tiny.lib $new {*}$args] status lines
    return [list $status [lindex $lines end]]
}

# Exit status and the lines that name an entry past its bound.
proc past_lines {new} {
    global cases
    lassign [compare_run $cases/tiny.lib $new] status lines
    return [list $status [lsearch -all -inline -glob $lines tiny_*]]
}

proc kind_line {lines kind} {
    return [lsearch -inline -glob $lines "$kind: *"]
}

# SAME
test identical {a library against itself passes with every entry compared} -body {
    global cases
    lassign [compare_run $cases/tiny.lib $cases/tiny.lib] status lines
    list $status [kind_line $lines delay] [lindex $lines end]
} -result {0 {delay: 8 compared, 0 past their bound, largest relative difference 0% at tiny_dff Q timing(CLK rising_edge) cell_rise [1,1] old 0.0500 new 0.0500 difference 0 bound 0.001} {compare_liberty: 120 entries compared, 0 past their bound}}

test report-file {the report file holds the printed report} -body {
    global cases scratch
    lassign [compare_run $cases/tiny.lib $cases/tiny.lib -report $scratch/report.txt] status lines
    list $status [expr {[read_text $scratch/report.txt] eq "[join $lines \n]\n"}] [llength $lines]
} -result {0 1 8}

# DELAY
test delay-inside {a delay 0.975% off passes} -body {
    against_tiny [variant delay_inside {"0.2000, 0.4000" "0.2000, 0.4039"}]
} -result {0 {compare_liberty: 120 entries compared, 0 past their bound}}

test delay-past {a delay 1.025% off fails} -body {
    past_lines [variant delay_past {"0.2000, 0.4000" "0.2000, 0.4041"}]
} -result {1 {{tiny_dff Q timing(CLK rising_edge) cell_rise [2,2] old 0.4000 new 0.4041 difference 0.0041 bound 0.004}}}

test small-delay-inside {a delay of 50 ps 0.9 ps off passes} -body {
    against_tiny [variant small_inside {"0.0500, 0.1000" "0.0509, 0.1000"}]
} -result {0 {compare_liberty: 120 entries compared, 0 past their bound}}

test small-delay-past {a delay of 50 ps 1.1 ps off fails} -body {
    past_lines [variant small_past {"0.0500, 0.1000" "0.0511, 0.1000"}]
} -result {1 {{tiny_dff Q timing(CLK rising_edge) cell_rise [1,1] old 0.0500 new 0.0511 difference 0.0011 bound 0.001}}}

test slew-past {a slew 1.1 ps off fails} -body {
    past_lines [variant slew_past {"0.0350, 0.0950" "0.0350, 0.0961"}]
} -result {1 {{tiny_dff Q timing(CLK rising_edge) fall_transition [2,2] old 0.0950 new 0.0961 difference 0.0011 bound 0.001}}}

# CONSTRAINTS
test constraint-negative-inside {a negative setup 0.67% off passes} -body {
    against_tiny [variant constraint_inside {-0.300 -0.302}]
} -result {0 {compare_liberty: 120 entries compared, 0 past their bound}}

test constraint-negative-past {a negative setup 1.33% and 4 ps off fails} -body {
    past_lines [variant constraint_past {-0.300 -0.304}]
} -result {1 {{tiny_dff D timing(CLK setup_rising) rise_constraint [2,1] old -0.300 new -0.304 difference 0.004 bound 0.003}}}

test pulse-width-past {a scalar minimum pulse width 1.6% off fails} -body {
    past_lines [variant pulse_past {"values (0.250)" "values (0.254)"}]
} -result {1 {{tiny_dff CLK timing(CLK min_pulse_width) rise_constraint [1,1] old 0.250 new 0.254 difference 0.004 bound 0.0025}}}

# ENERGY
test energy-inside {an energy 1.9% off passes} -body {
    against_tiny [variant energy_inside {"0.5000, 0.5500" "0.5095, 0.5500"}]
} -result {0 {compare_liberty: 120 entries compared, 0 past their bound}}

test energy-past {an energy 2.1% off fails} -body {
    past_lines [variant energy_past {"0.5000, 0.5500" "0.5105, 0.5500"}]
} -result {1 {{tiny_dff Q internal_power(CLK) rise_power [1,1] old 0.5000 new 0.5105 difference 0.0105 bound 0.01}}}

test energy-from-zero {an energy of 0 that becomes 0.0001 fails} -body {
    past_lines [variant energy_zero {"0, 0.3500" "0.0001, 0.3500"}]
} -result {1 {{tiny_dff Q internal_power(CLK) fall_power [1,1] old 0 new 0.0001 difference 0.0001 bound 0}}}

# CAPACITANCE AND LEAKAGE
test capacitance-inside {a capacitance 1.95% off passes} -body {
    against_tiny [variant capacitance_inside {"capacitance : 0.0020;" "capacitance : 0.002039;"}]
} -result {0 {compare_liberty: 120 entries compared, 0 past their bound}}

test capacitance-past {a capacitance 2.05% off fails} -body {
    past_lines [variant capacitance_past {"capacitance : 0.0020;" "capacitance : 0.002041;"}]
} -result {1 {{tiny_dff D capacitance old 0.0020 new 0.002041 difference 4.1e-05 bound 4e-05}}}

test max-capacitance-past {a maximum capacitance 2.5% off fails} -body {
    past_lines [variant max_capacitance_past {"max_capacitance : 0.0800;" "max_capacitance : 0.0780;"}]
} -result {1 {{tiny_dff Q max_capacitance old 0.0800 new 0.0780 difference 0.002 bound 0.0016}}}

test leakage-past {a leakage state 2.1% off fails} -body {
    past_lines [variant leakage_past {"value : 100.0;" "value : 102.1;"}]
} -result {1 {{tiny_dff leakage_power(D) value old 100.0 new 102.1 difference 2.1 bound 2}}}

test cell-leakage-past {a cell leakage 2.5% off fails} -body {
    past_lines [variant cell_leakage_past {"cell_leakage_power : 80.0;" "cell_leakage_power : 78.0;"}]
} -result {1 {{tiny_dff cell_leakage_power old 80.0 new 78.0 difference 2 bound 1.6}}}

# LARGEST DIFFERENCE
test largest-orders {the largest relative difference is found in both orders} -body {
    global cases
    set first [variant larger_second {"0.0500, 0.1000" "0.0500, 0.1005" "0.2000, 0.4000" "0.2016, 0.4000"}]
    set second [variant larger_first {"0.0500, 0.1000" "0.0500, 0.1008" "0.2000, 0.4000" "0.2010, 0.4000"}]
    lmap path [list $first $second] {
        lassign [compare_run $cases/tiny.lib $path] status lines
        list $status [kind_line $lines delay]
    }
} -result {{0 {delay: 8 compared, 0 past their bound, largest relative difference 0.8% at tiny_dff Q timing(CLK rising_edge) cell_rise [2,1] old 0.2000 new 0.2016 difference 0.0016 bound 0.002}} {0 {delay: 8 compared, 0 past their bound, largest relative difference 0.8% at tiny_dff Q timing(CLK rising_edge) cell_rise [1,2] old 0.1000 new 0.1008 difference 0.0008 bound 0.001}}}

# STRUCTURE
test missing-table {a table missing from the new library fails} -body {
    compare_run $cases/tiny.lib [variant missing_table {"        fall_transition (delay_2x2) {
          index_1 (\"0.01, 0.1\");
          index_2 (\"0.001, 0.01\");
          values ( \\
            \"0.0250, 0.0850\", \\
            \"0.0350, 0.0950\" \\
          );
        }
" ""}]
} -result {1 {{compare_liberty: structural differences: 1} {  the new library lacks tiny_dff Q timing(CLK rising_edge) fall_transition}}}

test missing-cell {a cell missing from the new library fails} -body {
    compare_run $cases/tiny.lib [variant missing_cell {"  cell (tiny_fill) {
    area : 1.0;
    cell_leakage_power : 0;
  }
" ""}]
} -result {1 {{compare_liberty: structural differences: 1} {  the new library lacks tiny_fill}}}

test extra-timing {a timing group that only the new library holds fails} -body {
    compare_run $cases/tiny.lib [variant extra_timing {"      fall_capacitance : 0.0021;" "      fall_capacitance : 0.0021;
      timing () {
        related_pin : \"CLK\";
        timing_type : hold_rising;
      }"}]
} -result {1 {{compare_liberty: structural differences: 1} {  the new library adds tiny_dff D timing(CLK hold_rising)}}}

test changed-when {a leakage state under another when fails} -body {
    compare_run $cases/tiny.lib [variant changed_when {{when : "!D";} {when : "!CLK";}}]
} -result {1 {{compare_liberty: structural differences: 2} {  the new library lacks tiny_dff leakage_power(!D)} {  the new library adds tiny_dff leakage_power(!CLK)}}}

test changed-index {a changed index_1 of one table fails} -body {
    past_lines [variant changed_index {"        cell_fall (delay_2x2) \{
          index_1 (\"0.01, 0.1\");" "        cell_fall (delay_2x2) \{
          index_1 (\"0.01, 0.2\");"}]
} -result {1 {{tiny_dff Q timing(CLK rising_edge) cell_fall index_1 old '"0.01, 0.1"' new '"0.01, 0.2"', not equal}}}

test changed-function {a changed function fails} -body {
    past_lines [variant changed_function {{function : "IQ";} {function : "!IQ";}}]
} -result {1 {{tiny_dff Q function old 'IQ' new '!IQ', not equal}}}

test other-shape {a table of another shape fails} -body {
    compare_run $cases/tiny.lib [variant other_shape {"0.2100, 0.4100\"" "0.2100, 0.4100, 0.5100\""}]
} -result {1 {{compare_liberty: structural differences: 1} {  tiny_dff Q timing(CLK rising_edge) cell_fall values is another table, delay {2 2} in the reference and delay {2 3} in the new library}}}

test extra-header {a header attribute that only the new library holds fails} -body {
    compare_run $cases/tiny.lib [variant extra_header {"  voltage_unit : \"1V\";" "  voltage_unit : \"1V\";
  current_unit : \"1mA\";"}]
} -result {1 {{compare_liberty: structural differences: 1} {  the new library adds current_unit}}}

test twice {two leakage states under one when fail} -body {
    compare_run $cases/tiny.lib [variant twice {{when : "!D";} {when : "D";}}]
} -result {1 {{compare_liberty: build/tests/compare_liberty/twice.lib holds tiny_dff leakage_power(D) twice}}}

# INPUTS
test missing-file {a missing Liberty file fails} -body {
    against_tiny $scratch/no_such.lib
} -result {1 {compare_liberty: there is no Liberty file build/tests/compare_liberty/no_such.lib}}

test missing-reference {a missing reference fails} -body {
    compare_run $scratch/no_such.lib $cases/tiny.lib
} -result {1 {{compare_liberty: there is no Liberty file build/tests/compare_liberty/no_such.lib}}}

test garbled {a statement without its semicolon fails} -body {
    join [against_tiny $cases/garbled.lib] " | "
} -match glob -result {1 | compare_liberty: tests/cases/compare_liberty/garbled.lib: expected ';' after values (...), found '?'}

test garbled-number {a garbled number in a table fails} -body {
    against_tiny [variant garbled_number {"0.2000, 0.4000" "0.2000, 0.4O00"}]
} -result {1 {compare_liberty: build/tests/compare_liberty/garbled_number.lib gives tiny_dff Q timing(CLK rising_edge) cell_rise values '0.4O00', which is not a number}}

test time-unit {a time unit of 1ps fails} -body {
    against_tiny [variant time_unit {{time_unit : "1ns";} {time_unit : "1ps";}}]
} -result {1 {compare_liberty: build/tests/compare_liberty/time_unit.lib has time_unit '1ps', and only 1ns is read}}

test no-energy {libraries without internal power fail, since energy goes uncompared} -body {
    set path [variant no_energy {"internal_power ()" "other_power ()"}]
    compare_run $path $path
} -result {1 {{compare_liberty: build/tests/compare_liberty/no_energy.lib holds no energy entries to compare}}}

test missing-option {a run without -new fails} -body {
    global cases
    set status [catch {exec [info nameofexecutable] char/compare_liberty.tcl -reference $cases/tiny.lib 2>@1} output]
    list $status $output
} -result {1 {compare_liberty: missing -new; usage: tclsh char/compare_liberty.tcl -reference OLD.lib -new NEW.lib ?-report FILE?
child process exited abnormally}}

cleanupTests
