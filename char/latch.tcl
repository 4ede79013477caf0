source [file join [file dirname [file normalize [info script]]] sequential.tcl]

namespace eval latch {
    variable cell mfab_cfglat_1
    variable outputs {Q QN}
    variable sites 11

    # GRIDS
    # Slews and loads as the combinational cells at drive 1, constraints on
    # the flip-flop's three slews.
    variable slews $::slew_index
    variable loads $::load_index
    variable constraint_slews $sequential::constraint_slews

    # TIMING OF A RUN (s)
    # G falls at t2, two gaps in, and data far from the edge comes as far as
    # the flip-flop's.
    variable gap 2e-9
    variable data_ramp 50e-12

    # Both outputs are left open in the constraint and pulse width runs, the
    # lightest load, under which QN shows a glitch at its largest.
    variable output_load 0
}

proc latch::t2 {} {
    variable gap
    return [expr {2 * $gap}]
}

# DECKS
# Instances is a list of {name load_on_Q load_on_QN}, each cell on its own
# supply, and an output with no load is left open.
proc latch::deck {folder title corner netlist ports gate data instances stop step} {
    global corner_table transient_options abstol_per_volt
    variable cell
    set vdd [dict get $corner_table $corner vdd]
    set lines [deck_header $title $corner $netlist]
    lappend lines "vG G 0 pwl([sequential::pwl $gate $vdd])" "vD D 0 pwl([sequential::pwl $data $vdd])"
    set vectors {v(G) v(D) i(vG) i(vD)}
    foreach instance $instances {
        lassign $instance name q_load qn_load
        set map [dict create D D G G Q q_$name QN qn_$name VDD vdd_$name VSS 0]
        lappend lines "x$name [join [lmap port $ports {dict get $map $port}]] $cell" "vvdd_$name vdd_$name 0 $vdd"
        lappend vectors i(vvdd_$name)
        foreach {output load} [list Q $q_load QN $qn_load] {
            set node [string tolower $output]_$name
            lappend vectors v($node)
            if {$load > 0} {
                lappend lines "vsense_$node $node load_$node 0" "cload_$node load_$node 0 $load"
                lappend vectors i(vsense_$node)
            }
        }
    }
    lappend lines ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] $stop $step] \
        "wrdata wave.txt [join $vectors]" "quit" ".endc" ".end"
    write_deck $folder $lines
}

# ARC DECKS
# Two cells share the inputs: one loads Q and leaves QN open, the other the
# other way round. Q is buffered from the same node as QN, so each table
# holds with the other output unloaded.
# Through: G stays high and D rises at t1 and falls at t2.
# Open: D changes while G is low, and G rises at t1 and t2, so Q rises and
# then falls behind G.
proc latch::arc_deck {folder corner netlist ports kind slew load} {
    global drive_resistance self_capacitance
    variable data_ramp
    set ramp [sequential::ramp $slew]
    set settle [expr {10 * $drive_resistance * ($load * 1e-12 + $self_capacitance)}]
    set span [expr {max(1e-9, $ramp + $settle)}]
    set t1 [expr {2 * $span}]
    set t2 [expr {4 * $span}]
    set stop [expr {5 * $span}]
    set instances [list [list q [expr {$load * 1e-12}] 0] [list qn 0 [expr {$load * 1e-12}]]]
    if {$kind eq "through"} {
        set gate {1}
        set data [list 0 [expr {$t1 - $ramp / 2}] 1 $ramp [expr {$t2 - $ramp / 2}] 0 $ramp]
        set moving D
    } else {
        set gate [list 1 [expr {$span / 2}] 0 $data_ramp [expr {$t1 - $ramp / 2}] 1 $ramp \
            [expr {$t1 + $span}] 0 $data_ramp [expr {$t2 - $ramp / 2}] 1 $ramp]
        # D changes well inside the quiet time between a G fall and the
        # window of the next rising edge, whose leakage baseline is read at
        # its start
        set data [list 0 $span 1 $data_ramp [expr {$t1 + 1.25 * $span}] 0 $data_ramp]
        set moving G
    }
    deck $folder "mfab_cfglat_1 $moving to Q and QN, slew $slew ns, load $load pF at $corner" \
        $corner $netlist $ports $gate $data $instances $stop [expr {max($ramp, $settle / 10) / 10}]
    return [list $moving $t1 $t2 $span]
}

# Delay, slew and energy of Q (its cell's QN open) and QN (its cell's Q
# open) at t1 and t2. Energy is taken from the cell with Q loaded, which
# holds the whole cell's internal energy, so QN carries none.
proc latch::arc_result {folder vdd times} {
    lassign $times moving t1 t2 span
    set input [string tolower $moving]
    set wave [measure::read_wave [file join $folder wave.txt]]
    set result [dict create]
    foreach {output instance} {Q q QN qn} {
        set node [string tolower $output]_$instance
        foreach capture [list $t1 $t2] {
            set from [expr {$capture - $span / 2}]
            set to [expr {$capture + $span * 0.95}]
            set measured [measure::edge $wave $input $node $vdd $from $to]
            set direction [dict get $measured direction]
            if {[dict exists $result $output $direction]} {
                error "$output moves $direction twice"
            }
            set figures [dict create delay [dict get $measured delay] slew [dict get $measured slew]]
            if {$output eq "Q"} {
                set middle [dict get $measured input_time]
                set supply [measure::charge $wave vvdd_$instance $from $to $middle]
                if {$direction eq "rise"} {
                    set supply [expr {$supply - [measure::load_charge $wave vsense_$node $from $to]}]
                }
                set energy [expr {$supply * $vdd}]
                if {$energy < 0} {
                    error [format "the internal energy of Q's %s edge after %s is negative (%.4g J)" $direction $moving $energy]
                }
                dict set figures energy $energy
            }
            dict set result $output $direction $figures
        }
    }
    return $result
}

# CONSTRAINT SEARCH
# G is high from the start, so Q follows D, and falls at t2. D starts at the
# old level and takes the new one at t2 plus the offset. Setup wants the new
# level stored and Q on time after D, hold the old one stored with no glitch.
proc latch::constraint_deck {search folder corner netlist ports} {
    variable gap
    variable output_load
    lassign [dict get $search slews] data_slew gate_slew
    set gate_ramp [sequential::ramp $gate_slew]
    set data_ramp [sequential::ramp $data_slew]
    set t2 [t2]
    set new [expr {[dict get $search data] eq "rise" ? 1 : 0}]
    set gate [list 1 [expr {$t2 - $gate_ramp / 2}] 0 $gate_ramp]
    set data [list [expr {1 - $new}] [expr {$t2 + [dict get $search offset] - $data_ramp / 2}] $new $data_ramp]
    set stop [expr {$t2 + $gap}]
    deck $folder "mfab_cfglat_1 [dict get $search kind] [dict get $search data] at G fall, offset [format %.4g [dict get $search offset]]" \
        $corner $netlist $ports $gate $data [list [list dut $output_load $output_load]] $stop \
        [expr {min($gate_ramp, $data_ramp, 20e-12)}]
    return $stop
}

# Figures of both outputs of the single loaded cell, each read as
# sequential::after_edge reads Q, after a time.
proc latch::output_figures {wave vdd from until} {
    set figures [dict create]
    foreach output {Q QN} {
        dict set wave v(q) [measure::column $wave v([string tolower $output]_dut)]
        dict set figures $output [sequential::after_edge $wave $vdd $from $until]
    }
    return $figures
}

# Both outputs are judged by the one definition. A reference holds a delay
# for each output, or is empty for a first run, which sets it. Where the
# outputs stand still, any half-way crossing is a glitch past half the
# swing, even one that comes back before the end. QN comes from the storage
# node itself, so it shows a hold failure that Q, two stages further on,
# can hide.
proc latch::judge_outputs {figures vdd q_level reference from {still 0}} {
    foreach {output level} [list Q $q_level QN [expr {1 - $q_level}]] {
        set own [dict get $figures $output]
        set delay [expr {$reference eq "" ? "" : [dict get $reference $output]}]
        if {![sequential::judge $own $vdd $level $delay $from]} {
            return 0
        }
        if {$still && [dict get $own last] ne ""} {
            return 0
        }
    }
    return 1
}

proc latch::constraint_result {search folder vdd} {
    variable gap
    set wave [measure::read_wave [file join $folder wave.txt]]
    set times [measure::column $wave time]
    set t2 [t2]
    set gate_time [measure::crossing $times [measure::column $wave v(g)] [expr {0.5 * $vdd}] fall \
        [expr {$t2 - $gap / 2}] [expr {$t2 + $gap / 2}]]
    set data [dict get $search data]
    set until [expr {$t2 + 0.95 * $gap}]
    set data_time [measure::crossing $times [measure::column $wave v(d)] [expr {0.5 * $vdd}] $data 0 $until]
    set new [expr {$data eq "rise" ? 1 : 0}]
    if {[dict get $search kind] eq "setup"} {
        set figures [output_figures $wave $vdd $data_time $until]
        return [list [judge_outputs $figures $vdd $new [dict get $search reference] $data_time] $figures $data_time]
    }
    set figures [output_figures $wave $vdd $gate_time $until]
    return [list [judge_outputs $figures $vdd [expr {1 - $new}] "" $gate_time 1] $figures $gate_time]
}

# Setup takes D to Q and D to QN with the data far before the edge as its
# reference. Hold has none, since the outputs stand still.
proc latch::reference {search passed figures clock_time} {
    if {!$passed} {
        error "the cell does not work with the data far from the edge"
    }
    if {[dict get $search kind] eq "hold"} {
        return ""
    }
    return [delays $figures $clock_time]
}

proc latch::delays {figures from} {
    set delays [dict create]
    foreach output {Q QN} {
        set last [dict get $figures $output last]
        if {$last eq ""} {
            error "$output does not move with the data far from the edge"
        }
        dict set delays $output [expr {$last - $from}]
    }
    return $delays
}

# MINIMUM PULSE WIDTH OF G
# The latch holds low from a first opening, D rises while G is low, and a
# G pulse of the given width from t2 must store the new level on time.
proc latch::width_ramp {} {
    return [sequential::width_ramp]
}

proc latch::width_reference {figures clock_time} {
    return [delays $figures $clock_time]
}

proc latch::width_judge {figures vdd reference clock_time} {
    return [judge_outputs $figures $vdd 1 $reference $clock_time]
}

proc latch::width_trial {folder corner netlist ports edge mode place vdd width} {
    variable gap
    variable output_load
    file delete -force $folder
    set ramp [width_ramp]
    set t2 [t2]
    set gate [list 1 [expr {$gap / 2}] 0 $ramp [expr {$t2 - $ramp / 2}] 1 $ramp [expr {$t2 + $width - $ramp / 2}] 0 $ramp]
    set data [list 0 $gap 1 50e-12]
    deck $folder "mfab_cfglat_1 G pulse of [format %.4g $width] s" $corner $netlist $ports $gate $data \
        [list [list dut $output_load $output_load]] [expr {$t2 + $gap}] [expr {min($ramp, 20e-12)}]
    run_folders [list $folder] 1
    set wave [measure::read_wave [file join $folder wave.txt]]
    set times [measure::column $wave time]
    set gate_time [measure::crossing $times [measure::column $wave v(g)] [expr {0.5 * $vdd}] rise \
        [expr {$t2 - $gap / 4}] [expr {$t2 + $gap / 4}]]
    return [list [output_figures $wave $vdd $gate_time [expr {$t2 + 0.95 * $gap}]] $gate_time]
}

# PIN CAPACITANCE
# D moves with G high, where it drives the storage node too, and G moves
# with D low and the latch holding low, so Q stands still.
proc latch::capacitance_deck {folder corner netlist ports} {
    set ramp [sequential::ramp 0.07]
    set gate [list 1 5e-9 0 $ramp 7e-9 1 $ramp]
    set data [list 0 1e-9 1 $ramp 3e-9 0 $ramp]
    deck $folder "mfab_cfglat_1 pin capacitance at $corner" $corner $netlist $ports $gate $data \
        {{dut 0 0}} 9e-9 5e-12
    return {D 1e-9 3e-9 G 7e-9 5e-9}
}

proc latch::capacitance_result {folder vdd windows} {
    set wave [measure::read_wave [file join $folder wave.txt]]
    set ramp [sequential::ramp 0.07]
    set result [dict create]
    foreach {pin rise fall} $windows {
        set up [measure::charge $wave v$pin [expr {$rise - 0.5e-9}] [expr {$rise + 1.5e-9}] [expr {$rise + $ramp / 2}]]
        set down [expr {-[measure::charge $wave v$pin [expr {$fall - 0.5e-9}] [expr {$fall + 1.5e-9}] [expr {$fall + $ramp / 2}]]}]
        if {$up <= 0 || $down <= 0} {
            error "$pin takes no charge on one of its edges"
        }
        dict set result $pin [dict create rise [expr {$up / $vdd}] fall [expr {$down / $vdd}]]
    }
    return $result
}

# MAXIMUM CAPACITANCE
# Slowest slew in ns of one output over D and G at the top input slew.
proc latch::output_slew {netlist ports output folder jobs load} {
    global corner_table capacitance_corner
    variable slews
    set vdd [dict get $corner_table $capacitance_corner vdd]
    set runs {}
    foreach kind {through open} {
        set run [file join $folder [format "%s_%.6f" $kind $load]]
        lappend runs $run [arc_deck $run $capacitance_corner $netlist $ports $kind [lindex $slews end] $load]
    }
    run_folders [dict keys $runs] $jobs
    set found {}
    dict for {run times} $runs {
        if {[catch {arc_result $run $vdd $times} result]} {
            error "$result (in $run)"
        }
        foreach direction {rise fall} {
            lappend found [expr {[dict get $result $output $direction slew] * 1e9}]
        }
    }
    return [measure::greatest $found]
}

# CELL
proc latch::characterise {options} {
    global capacitance_steps
    variable cell
    variable outputs
    variable slews
    variable loads

    set setup [sequential::setup $options $cell {D G Q QN VDD VSS}]
    dict with setup {}
    set count 0

    # ARCS, LEAKAGE, CAPACITANCE
    set folders {}
    set points {}
    foreach kind {through open} {
        foreach slew $slews s [lsearch -all $slews *] {
            foreach load $loads l [lsearch -all $loads *] {
                set folder [file join $run ${kind}_s${s}_l$l]
                lappend folders $folder
                lappend points [list $kind $s $l $folder [arc_deck $folder $corner $netlist $ports $kind $slew $load]]
            }
        }
    }
    set leakage_folder [file join $run leakage]
    set states [logic::states {D G}]
    ::leakage_deck $leakage_folder "$cell leakage at $corner" $corner $netlist $cell $ports {outputs {}} $states
    set capacitance_folder [file join $run capacitance]
    set windows [capacitance_deck $capacitance_folder $corner $netlist $ports]
    lappend folders $leakage_folder $capacitance_folder
    run_folders $folders $jobs
    incr count [llength $folders]

    set arcs [dict create]
    foreach point $points {
        lassign $point kind s l folder times
        if {[catch {arc_result $folder $vdd $times} result]} {
            error "$result (in $folder)"
        }
        dict for {output edges} $result {
            dict for {direction figures} $edges {
                dict for {key value} $figures {
                    dict set arcs $kind $output $direction $key $s $l $value
                }
            }
        }
    }
    set leakages [read_leakage [file join $leakage_folder deck.log] [llength $states]]
    set capacitance [capacitance_result $capacitance_folder $vdd $windows]

    # CONSTRAINTS
    # Setup and hold of D against G falling, over data slew and G slew.
    set tables [dict create]
    foreach kind {setup hold} {
        foreach data {rise fall} {
            dict set tables ${kind}_${data}_ [dict create kind $kind edge fall data $data mode {}]
        }
    }
    set values [sequential::constraint_tables $tables $run $corner $netlist $ports $vdd $jobs count latch]
    set constraints [dict create]
    foreach kind {setup hold} {
        foreach data {rise fall} {
            dict set constraints $kind $data [dict get $values ${kind}_${data}_]
        }
    }

    # MINIMUM PULSE WIDTH OF G HIGH
    set width [sequential::pulse_width $run $corner $netlist $ports rise {} after $vdd $jobs count latch]

    # MAXIMUM CAPACITANCE
    set max_capacitance [dict create]
    foreach output $outputs {
        set search [file join $run max_capacitance $output]
        set probe [list latch::output_slew $netlist $ports $output $search $jobs]
        dict set max_capacitance $output \
            [load_search $probe [lindex $loads 0] [lindex $loads end] [lindex $slews end] $capacitance_steps]
        incr count [llength [glob -nocomplain -directory $search -type d *]]
    }

    set library [liberty_library $corner $vdd $arcs $constraints $width $capacitance $states $leakages $max_capacitance]
    liberty::write [dict get $options -out] $library "$cell at $corner, written by char/latch.tcl from $netlist"
    return $count
}

# LIBERTY
proc latch::liberty_library {corner vdd arcs constraints width capacitance states leakages max_capacitance} {
    global corner_table
    variable cell
    variable sites
    variable slews
    variable loads
    variable constraint_slews
    set templates [concat [liberty::templates 1 $slews $loads] [list [sequential::constraint_template]]]

    # INPUTS
    set max_slew [lindex $slews end]
    set d [lindex [input_pin_group D [dict get $capacitance D] $max_slew] 3]
    foreach kind {setup hold} {
        lappend d [liberty::group timing {} [list \
            [liberty::attribute related_pin [liberty::quote G]] \
            [liberty::attribute timing_type ${kind}_falling] \
            [sequential::constraint_group rise_constraint $constraint_slews [dict get $constraints $kind rise]] \
            [sequential::constraint_group fall_constraint $constraint_slews [dict get $constraints $kind fall]]]]
    }
    set g [lindex [input_pin_group G [dict get $capacitance G] $max_slew] 3]
    lappend g [liberty::attribute clock true] [liberty::group timing {} [list \
        [liberty::attribute related_pin [liberty::quote G]] \
        [liberty::attribute timing_type min_pulse_width] \
        [liberty::group rise_constraint scalar [list [liberty::complex values [list [liberty::number [expr {$width * 1e9}]]]]]]]]
    set pins [list [liberty::group pin D $d] [liberty::group pin G $g]]

    # OUTPUTS
    foreach {output function sense} {Q IQ positive_unate QN IQN negative_unate} {
        set group [list [liberty::attribute direction output] \
            [liberty::attribute function [liberty::quote $function]] \
            [liberty::attribute related_power_pin VDD] \
            [liberty::attribute related_ground_pin VSS] \
            [liberty::attribute max_capacitance [liberty::number [dict get $max_capacitance $output]]]]
        foreach {kind related type arc_sense} [list through D combinational $sense open G rising_edge non_unate] {
            lappend group [liberty::group timing {} [concat [list \
                [liberty::attribute related_pin [liberty::quote $related]] \
                [liberty::attribute timing_sense $arc_sense] \
                [liberty::attribute timing_type $type]] \
                [sequential::delay_groups delay_x1 $slews $loads $arcs [list $kind $output]]]]
        }
        if {$output eq "Q"} {
            foreach {kind related} {through D open G} {
                lappend group [liberty::group internal_power {} [list \
                    [liberty::attribute related_pin [liberty::quote $related]] \
                    [table_group rise_power energy_x1 $slews $loads [sequential::grid_table $arcs [list $kind Q rise energy] $slews $loads] 1e12] \
                    [table_group fall_power energy_x1 $slews $loads [sequential::grid_table $arcs [list $kind Q fall energy] $slews $loads] 1e12]]]
            }
        }
        lappend pins [liberty::group pin $output $group]
    }

    # CELL
    set latch [liberty::group latch [list IQ IQN] [list \
        [liberty::attribute enable [liberty::quote G]] \
        [liberty::attribute data_in [liberty::quote D]]]]
    set cell_group [::cell_group $cell [list sites $sites inputs {D G}] $states $leakages [concat [list $latch] $pins]]
    return [liberty::library ${cell}_$corner $corner $vdd [dict get $corner_table $corner temp] \
        $templates [list $cell_group]]
}

# MAIN
proc latch::main {arguments} {
    variable cell
    if {[dict get [read_options $arguments] -cell] ne $cell} {
        error "char/latch.tcl characterises $cell only"
    }
    ::main $arguments latch::characterise
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {latch::main $argv} message]} {
        report_failure $argv $message
    }
}
