package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/compare_cells
set scratch build/tests/compare_cells
file delete -force $scratch
file mkdir $scratch

source [file join $root char compare_cells.tcl]
kit_environment

# HELPERS
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Runs the script with the latch pair's usual flags, changed or added by
# settings, and returns its exit status, its last line on stderr and
# whether it left a note.
proc compare_run {settings} {
    global cases scratch
    set flags [dict create \
        -cell mfab_cfglat_1 \
        -netlist $cases/cfglat_ports.spice \
        -kit_netlist build/extracted/sg13g2_dlhq_1.spice \
        -slew 0.06 \
        -load 0.007 \
        -corners tt \
        -run $scratch/run \
        -jobs 1 \
        -out $scratch/note.md]
    set flags [dict merge $flags $settings]
    file delete $scratch/note.md
    set status [catch {exec [info nameofexecutable] char/compare_cells.tcl {*}$flags 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $code"}]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] [file exists $scratch/note.md]]
}

# A switch inverter: each switch closes past VDD/2 at 1 kOhm and opens at
# 1 TOhm, A carries 2 fF and Y 3 fF of its own.
set hand_side {
    cell hand_inverter
    lef ours
    inputs {A}
    output Y
    open {}
    storage ""
    function "!A"
    benches {
        edges {
            start {A 0}
            steps {
                {A 1} {data fall}
                {A 0} {data rise}
            }
        }
    }
}
set hand_netlist $scratch/hand_inverter.spice
set channel [open $hand_netlist w]
puts $channel [join {
    "* switch inverter for hand calculations"
    ".subckt hand_inverter A Y VDD VSS"
    "cin A VSS 2f"
    "cself Y VSS 3f"
    "sup VDD Y VDD A switch"
    "sdown Y VSS A VSS switch"
    ".model switch sw vt=0.6 vh=0 ron=1k roff=1e12"
    ".ends hand_inverter"
} \n]
close $channel
set hand_times {1e-10 1.1e-9 2.1e-9}

# HAND CALCULATIONS
# At tt (1.20 V), 0.06 ns and 7 fF:
#   A: 2 fF on both edges
#   Y fall: the switch closes as A passes 0.6 V, its middle, and Y falls
#     with 1 kOhm times 10 fF, so it is half way after 10 ps times ln 2
#   Y rise: VDD charges 7 fF of load and 3 fF of the cell, so the energy
#     less the load is 3 fF times 1.2 V squared, 4.32 fJ
#   leakage: 1.2 V across one open switch in either state, 1.44 pW
set hand_figures ""
proc hand_figures {} {
    global hand_figures hand_side hand_netlist scratch
    if {$hand_figures eq ""} {
        set runs [side_runs $scratch/hand tt $hand_netlist $hand_side 0.06 0.007]
        run_folders [lmap {name run} $runs {dict get $run folder}] 2
        set hand_figures [side_figures $runs $hand_side 1.2]
    }
    return $hand_figures
}

test hand-capacitance {input capacitance of a plain 2 fF capacitor} -body {
    near [dict get [hand_figures] capacitance A] 2e-15 0.01
} -result 1

test hand-delay {delay of a switch into 10 fF is ln 2 time constants} -body {
    near [dict get [hand_figures] arcs data fall delay] [expr {1e3 * 10e-15 * log(2)}] 0.05
} -result 1

test hand-energy {energy of a rising output is the cell's own 3 fF times VDD squared} -body {
    set figures [hand_figures]
    list [near [dict get $figures arcs data rise energy] [expr {3e-15 * 1.2 * 1.2}] 0.02] \
        [expr {abs([dict get $figures arcs data fall energy]) < 0.05e-15}]
} -result {1 1}

test hand-leakage {leakage of one open switch in each of two states} -body {
    set figures [hand_figures]
    list [near [dict get $figures leakage] 1.44e-12 0.01] [dict get $figures states]
} -result {1 2}

test hand-wave {delay and capacitance of a hand-drawn waveform} -body {
    global cases hand_side hand_times
    set figures [measure_bench $cases/hand_wave.txt $hand_side [dict get $hand_side benches edges] $hand_times 1.2]
    # Y falls 50 ps after A, and A takes a triangle of 12 uA over 0.1 ns on each edge
    list [near [dict get $figures arcs data fall delay] 50e-12 1e-6] \
        [lmap sample [dict get $figures samples] {near [lindex $sample 1] [expr {0.6e-15 / 1.2}] 1e-6}]
} -result {1 {1 1}}

# GREATEST
test capacitance-orders {each pin takes its greatest sample, in both orders} -body {
    set samples {{A 2e-15} {B 1e-15} {A 3e-15} {B 4e-15}}
    list [pin_capacitances $samples] [pin_capacitances [lreverse $samples]]
} -result {{A 3e-15 B 4e-15} {B 4e-15 A 3e-15}}

# WAVEFORMS
test wave-missing {a missing waveform fails and names its folder} -body {
    global hand_side hand_times scratch
    measure_bench $scratch/no_run/wave.txt $hand_side [dict get $hand_side benches edges] $hand_times 1.2
} -returnCodes error -result {no waveform file wave.txt (in build/tests/compare_cells/no_run)}

test wave-garbled {a garbled number in the waveform fails} -body {
    global cases hand_side hand_times
    measure_bench $cases/garbled_wave.txt $hand_side [dict get $hand_side benches edges] $hand_times 1.2
} -returnCodes error -result {line 5 of garbled_wave.txt holds '6.00000Oe-01', which is not a number (in tests/cases/compare_cells)}

test wave-swapped {an output that moves against the function fails} -body {
    global cases hand_side hand_times
    measure_bench $cases/swapped_wave.txt $hand_side [dict get $hand_side benches edges] $hand_times 1.2
} -returnCodes error -result {Y moves against its function when A moves in step 1 (in tests/cases/compare_cells)}

test bench-mislabelled {a step labelled with the wrong output edge fails} -body {
    global cases hand_side hand_times
    set bench {start {A 0} steps {{A 1} {data rise} {A 0} {data fall}}}
    measure_bench $cases/hand_wave.txt $hand_side $bench $hand_times 1.2
} -returnCodes error -match glob -result {step 1 is labelled data rise, but by its function Y goes from 1 to 0*}

# LEAKAGE
set hand_states {{A 0} {A 1}}

test level-inside {an output 0.119 V from its rail in a leakage state passes} -body {
    global cases hand_side hand_states
    state_leakages $cases/leakage_level_inside.log $hand_side $hand_states 1.2
} -result {1.440000e-12 1.440000e-12}

test level-outside {an output 0.121 V from its rail in a leakage state fails} -body {
    global cases hand_side hand_states
    state_leakages $cases/leakage_level_outside.log $hand_side $hand_states 1.2
} -returnCodes error -result {Y stands at 1.210000e-01 V in state A, not at 0 V (in tests/cases/compare_cells)}

test level-missing {a log without a state's output level fails} -body {
    global cases hand_side hand_states
    state_leakages $cases/leakage_missing_level.log $hand_side $hand_states 1.2
} -returnCodes error -result {ngspice printed no value for level1}

test latch-states {a latch leaks in each input state with both stored values while closed} -body {
    llength [leakage_states [dict get $pairs mfab_cfglat_1 sides ours]]
} -result 6

test mux-states {our mux leaks in its one-hot states only} -body {
    set states [leakage_states [dict get $pairs mfab_rmux4_1 sides ours]]
    list [llength $states] [lsort -unique [lmap state $states {
        expr {[dict get $state S0] + [dict get $state S1] + [dict get $state S2] + [dict get $state S3]}
    }]]
} -result {64 1}

# AREA
test lef-area {the area of a cell from its SIZE, with another MACRO before it} -body {
    global cases
    near [lef_area $cases/cells.lef hand_cell] [expr {2.4 * 3.36}] 1e-9
} -result 1

test lef-garbled {a garbled SIZE fails} -body {
    global cases
    lef_area $cases/garbled_size.lef hand_cell
} -returnCodes error -result {tests/cases/compare_cells/garbled_size.lef gives hand_cell the size 'SIZE 2.400 B 3.360 ;'}

test lef-no-size {a MACRO without SIZE fails, whatever the next MACRO holds} -body {
    global cases
    lef_area $cases/no_size.lef hand_cell
} -returnCodes error -result {tests/cases/compare_cells/no_size.lef gives no SIZE of hand_cell}

# NOTE
test note-rows {each figure lands in its own row and column} -body {
    global hand_side scratch
    set kit_side [dict replace $hand_side cell kit_inverter]
    set pair [dict create arcs {data {ours "A to Y" kit "A to Y"}} pins {A {A A}} \
        states {ours "both states" kit "both states"} sides [dict create ours $hand_side kit $kit_side]]
    set figures {tt {
        ours {arcs {data {rise {delay 1e-10 energy 2e-15} fall {delay 3e-10 energy 4e-15}}}
              capacitance {A 5e-15} leakage 6e-11 states 2}
        kit {arcs {data {rise {delay 1.1e-10 energy 2.1e-15} fall {delay 3.1e-10 energy 4.1e-15}}}
             capacitance {A 5.1e-15} leakage 6.1e-11 states 3}
    }}
    set arguments [list -cell hand_inverter -out $scratch/rows.md]
    set options [dict create -netlist ours.spice -kit_netlist kit.spice -slew 0.06 -load 0.007 \
        -corners tt -note "" -out $scratch/rows.md]
    write_note $options $arguments $pair $figures {ours 8.064 kit 9.6768} build/compare/hand_inverter
    set channel [open $scratch/rows.md]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines "## tt (1.20 V, 25 C)"]
    set end [lsearch -exact $lines "## Method"]
    lsearch -all -inline -regexp [lrange $lines $start $end] {^\| [^*|]}
} -result {{| data, output rising | 100 | 110 |} {| data, output falling | 300 | 310 |}\
    {| data, output rising | 2.00 | 2.10 |} {| data, output falling | 4.00 | 4.10 |}\
    {| A | 5.00 | 5.10 |} {| mean leakage (pW) | 60.0 | 61.0 |} {| leakage states | 2 | 3 |}\
    {| area (um2) | 8.06 | 9.68 |}}

# COMMAND LINE
test netlist-missing {a missing netlist fails and leaves no note} -body {
    global cases
    compare_run [list -netlist $cases/none.spice]
} -result {1 {compare_cells: mfab_cfglat_1: there is no netlist tests/cases/compare_cells/none.spice} 0}

test pin-missing {a netlist without one of the cell's pins fails} -body {
    global cases
    compare_run [list -kit_netlist $cases/dlhq_no_gate.spice]
} -result {1 {compare_cells: mfab_cfglat_1: tests/cases/compare_cells/dlhq_no_gate.spice: sg13g2_dlhq_1 has no pin GATE} 0}

test pin-extra {a netlist with a pin that no bench drives fails} -body {
    global cases
    compare_run [list -kit_netlist $cases/dlhq_extra_pin.spice]
} -result {1 {compare_cells: mfab_cfglat_1: tests/cases/compare_cells/dlhq_extra_pin.spice: sg13g2_dlhq_1 has a pin RESET_B that the comparison does not drive} 0}

test storage-missing {a latch netlist without its storage node fails} -body {
    global cases scratch
    side_runs $scratch/storage tt $cases/cfglat_no_store.spice [dict get $pairs mfab_cfglat_1 sides ours] 0.06 0.007
} -returnCodes error -result {tests/cases/compare_cells/cfglat_no_store.spice: mfab_cfglat_1 has no node store to store its output's level}

test cell-unknown {a cell with no kit counterpart fails} -body {
    compare_run {-cell mfab_inv_1}
} -result {1 {compare_cells: mfab_inv_1: no comparison for mfab_inv_1} 0}

test slew-zero {a slew of zero, just past the limit, fails} -body {
    compare_run {-slew 0}
} -result {1 {compare_cells: mfab_cfglat_1: -slew is '0', not a positive number} 0}

test load-garbled {a load that is no number fails} -body {
    compare_run {-load 7fF}
} -result {1 {compare_cells: mfab_cfglat_1: -load is '7fF', not a positive number} 0}

test corner-unknown {a corner that the corner table lacks fails} -body {
    compare_run {-corners {tt nokit}}
} -result {1 {compare_cells: mfab_cfglat_1: no corner nokit in the corner table} 0}

test note-missing {a note file that is not there fails} -body {
    global cases
    compare_run [list -note $cases/none.md]
} -result {1 {compare_cells: mfab_cfglat_1: there is no note tests/cases/compare_cells/none.md} 0}

cleanupTests
