package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char latch.tcl]
set scratch [file join $root build tests latch]
file delete -force $scratch
file mkdir $scratch

# WAVEFORMS
# G falls at the constraint run's t2, 4 ns as the waves below are written
# and moved by at to the t2 of the setup or hold search below. Each wave is
# a list of {time volts} corners per vector, sampled every 5 ps into a file
# as ngspice's wrdata writes it.
proc at {time {kind hold}} {
    set search [expr {$kind eq "setup" ? [setup_search ""] : [hold_search]}]
    expr {$time + [latch::t2 $search] - 4e-9}
}

proc corners_at {corners time} {
    set previous [lindex $corners 0]
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $corners end 1]
}

proc wave_file {name vectors} {
    global scratch
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    puts $channel "time [dict keys $vectors]"
    for {set k 0} {$k <= 1300} {incr k} {
        set time [expr {$k * 5e-12}]
        set row [list $time]
        dict for {vector corners} $vectors {
            lappend row [corners_at $corners $time]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# A setup run whose D rises at 3.5 ns, whose Q crosses half way late_ps
# after D's own half-way point, and whose QN falls 80 ps after D.
proc setup_wave {name late_ps} {
    set crossing [at [expr {3.5e-9 + $late_ps * 1e-12}] setup]
    wave_file $name [dict create \
        v(g) [list {0 1.2} [list [at 3.995e-9 setup] 1.2] [list [at 4.005e-9 setup] 0] {1 0}] \
        v(d) [list {0 0} [list [at 3.49e-9 setup] 0] [list [at 3.51e-9 setup] 1.2] {1 1.2}] \
        v(q_dut) [list {0 0} [list [expr {$crossing - 10e-12}] 0] [list [expr {$crossing + 10e-12}] 1.2] {1 1.2}] \
        v(qn_dut) [list {0 1.2} [list [at 3.57e-9 setup] 1.2] [list [at 3.59e-9 setup] 0] {1 0}]]
}

# A hold run: Q stands high and QN low, D falls at 4.1 ns, and Q and QN
# each stray to the given level and come back.
proc hold_wave {name q_dip {qn_peak 0}} {
    wave_file $name [dict create \
        v(g) [list {0 1.2} [list [at 3.995e-9] 1.2] [list [at 4.005e-9] 0] {1 0}] \
        v(d) [list {0 1.2} [list [at 4.09e-9] 1.2] [list [at 4.11e-9] 0] {1 0}] \
        v(q_dut) [list {0 1.2} [list [at 4.15e-9] 1.2] [list [at 4.2e-9] $q_dip] [list [at 4.3e-9] 1.2] {1 1.2}] \
        v(qn_dut) [list {0 0} [list [at 4.12e-9] 0] [list [at 4.17e-9] $qn_peak] [list [at 4.27e-9] 0] {1 0}]]
}

proc run_folder {name path} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file rename -force $path [file join $folder wave.txt]
    return $folder
}

proc setup_search {reference} {
    dict create kind setup data rise reference $reference offset -0.5e-9 slews {0.02 0.02}
}

proc hold_search {} {
    dict create kind hold data fall reference "" offset 0.1e-9 slews {0.02 0.02}
}

# SETUP
test setup-on-time {Q 104 ps after D against a 100 ps reference is on time} -body {
    set folder [run_folder setup_104 [setup_wave setup_104 104]]
    lindex [latch::search_result [setup_search {Q 100e-12 QN 80e-12}] [file join $folder wave.txt] 1.2] 0
} -result 1

test setup-late {Q 106 ps after D against a 100 ps reference is late} -body {
    set folder [run_folder setup_106 [setup_wave setup_106 106]]
    lindex [latch::search_result [setup_search {Q 100e-12 QN 80e-12}] [file join $folder wave.txt] 1.2] 0
} -result 0

test setup-late-qn {QN 80 ps after D against a 76 ps reference is late, though Q is on time} -body {
    set folder [run_folder setup_qn [setup_wave setup_qn 100]]
    lindex [latch::search_result [setup_search {Q 100e-12 QN 76e-12}] [file join $folder wave.txt] 1.2] 0
} -result 0

test setup-reference {the far run gives D to Q and D to QN as the reference} -body {
    set folder [run_folder setup_far [setup_wave setup_far 100]]
    lassign [latch::search_result [setup_search ""] [file join $folder wave.txt] 1.2] passed margin result
    set reference [latch::reference [setup_search ""] $passed $result]
    lmap output {Q QN} {format %.1f [expr {[dict get $reference $output] * 1e12}]}
} -result {100.0 80.0}

test setup-reference-fails {a far run that fails stops the search} -body {
    latch::reference [setup_search ""] 0 {{} 0}
} -returnCodes error -result {the cell does not work with the data far from the edge}

# HOLD
test hold-dip-inside {Q dipping to 0.66 V (45% of the swing) holds} -body {
    set folder [run_folder hold_066 [hold_wave hold_066 0.66]]
    lindex [latch::search_result [hold_search] [file join $folder wave.txt] 1.2] 0
} -result 1

test hold-dip-outside {Q dipping to 0.54 V (55% of the swing) is disturbed} -body {
    set folder [run_folder hold_054 [hold_wave hold_054 0.54]]
    lindex [latch::search_result [hold_search] [file join $folder wave.txt] 1.2] 0
} -result 0

test hold-qn-glitch {QN crossing half way and coming back is disturbed, though Q stands} -body {
    set folder [run_folder hold_qn [hold_wave hold_qn 1.2 0.66]]
    lindex [latch::search_result [hold_search] [file join $folder wave.txt] 1.2] 0
} -result 0

test hold-qn-stray-inside {QN straying to 0.54 V, short of half way, holds} -body {
    set folder [run_folder hold_qn_inside [hold_wave hold_qn_inside 1.2 0.54]]
    lindex [latch::search_result [hold_search] [file join $folder wave.txt] 1.2] 0
} -result 1

test hold-reference {a hold search has no time reference} -body {
    latch::reference [hold_search] 1 {{} 0}
} -result {}

# MARGINS
proc output {last stray} {
    dict create level 1.2 high 1 last $last stray $stray
}

test margin-still {outputs that stand still take the worse stray against half the swing} -body {
    set figures [dict create Q [output "" 0.3] QN [output "" 0.45]]
    format %.2f [latch::margin_outputs $figures 1.2 1 "" 0 1]
} -result -0.05

test margin-still-order {the worse stray wins with the outputs the other way round} -body {
    set figures [dict create Q [output "" 0.45] QN [output "" 0.3]]
    format %.2f [latch::margin_outputs $figures 1.2 1 "" 0 1]
} -result -0.05

test margin-still-crossed {an output that crosses while it should stand still leaves no margin} -body {
    set figures [dict create Q [output 1e-9 0.3] QN [output "" 0.3]]
    latch::margin_outputs $figures 1.2 1 "" 0 1
} -result {}

# GARBLED
test wave-without-qn {a waveform without the cell's QN fails} -body {
    set path [wave_file no_qn [dict create v(g) [list {0 1.2} [list [at 3.995e-9] 1.2] [list [at 4.005e-9] 0] {1 0}] \
        v(d) [list {0 1.2} [list [at 4.09e-9] 1.2] [list [at 4.11e-9] 0] {1 0}] v(q_dut) {{0 0} {1 0}}]]
    latch::search_result [hold_search] [file join [run_folder no_qn $path] wave.txt] 1.2
} -returnCodes error -result {the waveform has no vector v(qn_dut)}

test wave-without-q {a waveform without the cell's Q fails} -body {
    set path [wave_file no_q [dict create v(g) [list {0 1.2} [list [at 3.995e-9] 1.2] [list [at 4.005e-9] 0] {1 0}] \
        v(d) [list {0 1.2} [list [at 4.09e-9] 1.2] [list [at 4.11e-9] 0] {1 0}]]]
    latch::search_result [hold_search] [file join [run_folder no_q $path] wave.txt] 1.2
} -returnCodes error -result {the waveform has no vector v(q_dut)}

test wave-missing {a run folder without a waveform fails} -body {
    file mkdir [file join $scratch empty]
    latch::search_result [hold_search] [file join $scratch empty wave.txt] 1.2
} -returnCodes error -result {no waveform file wave.txt}

# LOAD SEARCH PROBE
test output-slew {the load search's probe at one load on the extracted latch gives a slew} -body {
    kit_environment
    set netlist [file join $root build extracted mfab_cfglat_1.spice]
    set slew [latch::output_slew $netlist [subcircuit_ports $netlist mfab_cfglat_1] Q \
        [file join $scratch output_slew] 2 0.03]
    expr {$slew > 0.05 && $slew < 0.6}
} -result 1

test output-slew-ngspice-fails {a latch whose models no kit holds fails in the probe with ngspice's message} -body {
    kit_environment
    set netlist [file join $root tests cases latch nokit_latch.spice]
    latch::output_slew $netlist [subcircuit_ports $netlist mfab_cfglat_1] Q [file join $scratch output_slew_nokit] 1 0.03
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*nokit_nmos*}

# VERILOG MODEL
# The writer's own procedures are read into a namespace of their own, since
# both scripts define main and read_options.
namespace eval model {
    source [file join $::root char verilog.tcl]
}
set cases [file join $root tests cases latch]

test verilog-latch {a latch group gives a level-sensitive state with edge paths and checks} -body {
    set lines [model::cell_model [file join $cases latch.lib] case_latch]
    lmap line $lines {expr {[regexp {always|wire|assign|=>|\$} $line] ? [string trim $line] : [continue]}}
} -result {{always @(G or D) if (G) IQ = D;} {wire IQN = ~IQ;} {assign Q = IQ;} {assign QN = IQN;} {(D => Q) = (0.2, 0.19);} {(posedge G => (Q : D)) = (0.23, 0.21);} {(D => QN) = (0.15, 0.16);} {(posedge G => (QN : D)) = (0.17, 0.18);} {$setuphold(negedge G, posedge D, 0.12, -0.08);} {$setuphold(negedge G, negedge D, 0.12, -0.08);} {$width(posedge G, 0.09);}}

test verilog-latch-enable {an enable that is no single pin fails} -body {
    model::cell_model [file join $cases latch_enable_expression.lib] case_latch
} -returnCodes error -result {the latch's enable 'G & D' and data_in 'D' must be single pins}

test verilog-edge-from-data {an edge arc from a pin that enables no latch fails} -body {
    model::cell_model [file join $cases latch_edge_from_data.lib] case_latch
} -returnCodes error -result {Q has a rising_edge arc from D, which enables no latch}

test verilog-width-list {a pulse width that is no single number fails} -body {
    model::cell_model [file join $cases latch_two_widths.lib] case_latch
} -returnCodes error -result {the rise pulse width of G is not one number}

# PULSE WIDTH AGAINST A SWEEP
# The Liberty pulse width of G comes from a stepped search and bisection. A
# plain sweep in 5 ps steps from 40 ps below it must first pass within 5 ps of
# it, on the extracted cell at tt.
proc liberty_width {path} {
    set library [liberty::read $path]
    set cell [liberty::named_group $library cell mfab_cfglat_1]
    set pin [liberty::named_group $cell pin G]
    foreach timing [liberty::groups $pin timing] {
        if {[liberty::value $timing timing_type] eq "min_pulse_width"} {
            set group [lindex [liberty::groups $timing rise_constraint] 0]
            return [expr {[lindex [liberty::arguments $group values] 0] * 1e-9}]
        }
    }
    error "$path gives G of mfab_cfglat_1 no pulse width"
}

test width-sweep {a 5 ps sweep first passes within 5 ps of the Liberty pulse width} -body {
    kit_environment
    set netlist [file join $root build extracted mfab_cfglat_1.spice]
    set ports [subcircuit_ports $netlist mfab_cfglat_1]
    set vdd [dict get $corner_table tt vdd]
    set fixture [latch::fixture "mfab_cfglat_1 G pulse sweep at tt" tt $netlist $ports {dut} {}]
    set liberty [liberty_width [file join $root lib mfab_tt.lib]]
    set widths [list full 1.8e-9]
    for {set k -8} {$k <= 8} {incr k} {
        lappend widths width_[expr {$k + 8}] [expr {$liberty + $k * 5e-12}]
    }
    set runs [lmap {name width} $widths {latch::width::search_run [dict create offset $width] $name $vdd}]
    set waves [run_batches [file join $scratch width] $fixture $runs 2]
    lassign [latch::width::search_result {} [dict get $waves full] $vdd] passed margin result
    set search [dict create reference [latch::width::reference {} $passed $result]]
    set first ""
    foreach {name width} [lrange $widths 2 end] {
        if {[lindex [latch::width::search_result $search [dict get $waves $name] $vdd] 0]} {
            set first $width
            break
        }
    }
    expr {$first ne "" && abs($first - $liberty) <= 5e-12}
} -result 1

# ARC ENERGY
# D rises at 2 ns and falls at 4 ns, and Q and QN follow. The supply of the
# cell with Q loaded delivers a triangle of charge after each edge, and the
# load takes a triangle on Q's rise. The energy is the supply's charge less
# the load's, times VDD, by hand.
proc triangle {start charge} {
    set height [expr {2 * $charge / 100e-12}]
    list [list $start 0] [list [expr {$start + 50e-12}] $height] [list [expr {$start + 100e-12}] 0]
}

proc arc_wave {name supply_rise supply_fall load_rise} {
    wave_file $name [dict create \
        v(d) {{0 0} {1.99e-9 0} {2.01e-9 1.2} {3.99e-9 1.2} {4.01e-9 0} {1 0}} \
        v(g) {{0 1.2} {1 1.2}} \
        v(q_q) {{0 0} {2.09e-9 0} {2.11e-9 1.2} {4.09e-9 1.2} {4.11e-9 0} {1 0}} \
        v(qn_qn) {{0 1.2} {2.05e-9 1.2} {2.07e-9 0} {4.05e-9 0} {4.07e-9 1.2} {1 1.2}} \
        i(vvdd_q) [lmap corner [concat {{0 0}} [triangle 2.0e-9 $supply_rise] [triangle 4.0e-9 $supply_fall] {{1 0}}] {
            list [lindex $corner 0] [expr {-[lindex $corner 1]}]
        }] \
        i(vsense_q_q) [concat {{0 0}} [triangle 2.05e-9 $load_rise] {{1 0}}]]
}

test arc-energy-hand {energy per edge is the supply's charge less the load's, times VDD} -body {
    set folder [run_folder arc_energy [arc_wave arc_energy 10e-15 8e-15 6e-15]]
    # the fastest slew and 1 fF give t1 at 2 ns, t2 at 4 ns and a 1 ns span
    set result [latch::arc_result [file join $folder wave.txt] 1.2 through 0.006 0.001]
    list [format %.2f [expr {[dict get $result Q rise energy] * 1e15}]] \
        [format %.2f [expr {[dict get $result Q fall energy] * 1e15}]] \
        [format %.0f [expr {[dict get $result QN fall delay] * 1e12}]]
} -result {4.80 9.60 60}

test arc-energy-negative {a supply that gives less than the load took fails} -body {
    set folder [run_folder arc_negative [arc_wave arc_negative 4e-15 8e-15 6e-15]]
    latch::arc_result [file join $folder wave.txt] 1.2 through 0.006 0.001
} -returnCodes error -result {the internal energy of Q's rise edge after D is negative (-2.4e-15 J)}

# CLEAR BENCH
test clear-width {the cfg_clear bench pulses G for the Liberty's min_pulse_width at tt and ss} -body {
    set text [tcltest::viewFile [file join $root benches cfg_clear.sp]]
    if {![regexp -line {^\.param g_width = \{vdd > 1\.14 \? (\S+)p : (\S+)p\}$} $text -> tt ss]} {
        error "benches/cfg_clear.sp has no g_width line for tt and ss"
    }
    list [expr {abs($tt * 1e-12 - [liberty_width [file join $root lib mfab_tt.lib]]) < 1e-15}] \
        [expr {abs($ss * 1e-12 - [liberty_width [file join $root lib mfab_ss.lib]]) < 1e-15}]
} -result {1 1}

cleanupTests
