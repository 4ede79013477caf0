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
    # Data far from the edge comes as far as the flip-flop's. Both outputs
    # are left open in the constraint and pulse width runs, the lightest
    # load, under which QN shows a glitch at its largest.
    variable gap 2e-9
    variable data_ramp 50e-12
}

# FIXTURE
# Latches named in instances share G and D, each on its own supply, with a
# zero-volt sense source and a load on each output that a name in loaded
# lists, the other outputs left open.
proc latch::fixture {title corner netlist ports instances loaded} {
    global corner_table transient_options abstol_per_volt
    variable cell
    set vdd [dict get $corner_table $corner vdd]
    set lines [deck_header $title $corner $netlist]
    lappend lines "vG G 0 pwl(0 0 1 0)" "vD D 0 pwl(0 0 1 0)"
    foreach name $instances {
        set map [dict create D D G G Q q_$name QN qn_$name VDD vdd_$name VSS 0]
        lappend lines "x$name [join [lmap port $ports {dict get $map $port}]] $cell" "vvdd_$name vdd_$name 0 $vdd"
    }
    foreach node $loaded {
        lappend lines "vsense_$node $node load_$node 0" "cload_$node load_$node 0 1e-15"
    }
    lappend lines ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]"
    return $lines
}

proc latch::run {name vdd gate data loads stop step vectors} {
    return [dict create name $name sources [dict create vG [sequential::pwl $gate $vdd] vD [sequential::pwl $data $vdd]] \
        values $loads stop $stop step $step vectors $vectors]
}

# ARC RUNS
# Two cells share the inputs: q loads Q and leaves QN open, qn the other
# way round. Q is buffered from the same node as QN, so each table holds
# with the other output unloaded.
# Through: G stays high and D rises at t1 and falls at t2.
# Open: D changes while G is low, and G rises at t1 and t2, so Q rises and
# then falls behind G.
proc latch::arc_fixture {title corner netlist ports} {
    return [fixture $title $corner $netlist $ports {q qn} {q_q qn_qn}]
}

proc latch::arc_times {kind slew load} {
    global drive_resistance self_capacitance settle_constants
    set ramp [sequential::ramp $slew]
    set settle [expr {$settle_constants * $drive_resistance * ($load * 1e-12 + $self_capacitance)}]
    set span [expr {max(1e-9, $ramp + $settle)}]
    set moving [expr {$kind eq "through" ? "D" : "G"}]
    return [list $moving [expr {2 * $span}] [expr {4 * $span}] $span $ramp $settle]
}

proc latch::arc_run {name vdd kind slew load} {
    global settle_constants
    variable data_ramp
    lassign [arc_times $kind $slew $load] moving t1 t2 span ramp settle
    if {$kind eq "through"} {
        set gate {1}
        set data [list 0 [expr {$t1 - $ramp / 2}] 1 $ramp [expr {$t2 - $ramp / 2}] 0 $ramp]
    } else {
        set gate [list 1 [expr {$span / 2}] 0 $data_ramp [expr {$t1 - $ramp / 2}] 1 $ramp \
            [expr {$t1 + $span}] 0 $data_ramp [expr {$t2 - $ramp / 2}] 1 $ramp]
        # D changes well inside the quiet time between a G fall and the
        # window of the next rising edge, whose leakage baseline is read at
        # its start
        set data [list 0 $span 1 $data_ramp [expr {$t1 + 1.25 * $span}] 0 $data_ramp]
    }
    set farads [expr {$load * 1e-12}]
    return [run $name $vdd $gate $data [dict create cload_q_q $farads cload_qn_qn $farads] [expr {5 * $span}] \
        [expr {max($ramp / 10, $settle / $settle_constants / 10)}] \
        {v(G) v(D) v(q_q) v(qn_q) v(q_qn) v(qn_qn) i(vvdd_q) i(vsense_q_q) i(vsense_qn_qn)}]
}

# Delay, slew and energy of Q (its cell's QN open) and QN (its cell's Q
# open) at t1 and t2. Energy is taken from the cell with Q loaded, which
# holds the whole cell's internal energy, so QN carries none.
proc latch::arc_result {path vdd kind slew load} {
    lassign [arc_times $kind $slew $load] moving t1 t2 span
    set input [string tolower $moving]
    set wave [measure::read_wave $path]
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
# One latch with both outputs open. G is high from the start, so Q follows
# D, and falls at t2, a lead after the start of the run or of a data change
# that comes before the edge. D starts at the old level and takes the new
# one at t2 plus the offset. Setup wants the new level stored and Q on time
# after D, hold the old one stored with no glitch.
proc latch::t2 {search} {
    lassign [dict get $search slews] data_slew gate_slew
    return [sequential::capture_time [sequential::ramp $gate_slew] [sequential::ramp $data_slew] \
        [dict get $search offset]]
}

# Each latch search runs a reference of its own.
proc latch::reference_key {search} {
    return ""
}

proc latch::search_run {search name vdd} {
    variable gap
    lassign [dict get $search slews] data_slew gate_slew
    set gate_ramp [sequential::ramp $gate_slew]
    set data_ramp [sequential::ramp $data_slew]
    set t2 [t2 $search]
    set new [expr {[dict get $search data] eq "rise" ? 1 : 0}]
    set gate [list 1 [expr {$t2 - $gate_ramp / 2}] 0 $gate_ramp]
    set data [list [expr {1 - $new}] [expr {$t2 + [dict get $search offset] - $data_ramp / 2}] $new $data_ramp]
    return [run $name $vdd $gate $data {} [expr {$t2 + $gap}] [expr {min($gate_ramp, $data_ramp, 20e-12)}] \
        {v(G) v(D) v(q_dut) v(qn_dut)}]
}

# Figures of both outputs of the single cell, each read as
# sequential::after_edge reads Q, after a time.
proc latch::output_figures {wave vdd from until} {
    set figures [dict create]
    foreach output {Q QN} {
        dict set figures $output [sequential::after_edge $wave $vdd $from $until v([string tolower $output]_dut)]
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

# Margin of a run: for outputs that move, the worse lateness against their
# bound; for outputs that stand still, the worse stray against half the
# swing, empty once either crosses.
proc latch::margin_outputs {figures vdd q_level reference from still} {
    set margin -Inf
    foreach {output level} [list Q $q_level QN [expr {1 - $q_level}]] {
        set own [dict get $figures $output]
        if {$still} {
            set own_margin [expr {[dict get $own last] eq "" ? [dict get $own stray] - $sequential::glitch_limit : ""}]
        } else {
            set delay [expr {$reference eq "" ? "" : [dict get $reference $output]}]
            set own_margin [sequential::margin $own $vdd $level $delay $from]
        }
        set margin [sequential::worse_margin $margin $own_margin]
    }
    return $margin
}

proc latch::search_result {search path vdd} {
    variable gap
    set wave [measure::read_wave $path]
    set times [measure::column $wave time]
    set t2 [t2 $search]
    set gate_time [measure::crossing $times [measure::column $wave v(g)] [expr {0.5 * $vdd}] fall \
        [expr {max(0.0, $t2 - $gap / 2)}] [expr {$t2 + $gap / 2}]]
    set data [dict get $search data]
    set until [expr {$t2 + 0.95 * $gap}]
    set data_time [measure::crossing $times [measure::column $wave v(d)] [expr {0.5 * $vdd}] $data 0 $until]
    set new [expr {$data eq "rise" ? 1 : 0}]
    set reference [expr {[dict exists $search reference] ? [dict get $search reference] : ""}]
    if {[dict get $search kind] eq "setup"} {
        set figures [output_figures $wave $vdd $data_time $until]
        return [list [judge_outputs $figures $vdd $new $reference $data_time] \
            [margin_outputs $figures $vdd $new $reference $data_time 0] [list $figures $data_time]]
    }
    set figures [output_figures $wave $vdd $gate_time $until]
    return [list [judge_outputs $figures $vdd [expr {1 - $new}] "" $gate_time 1] \
        [margin_outputs $figures $vdd [expr {1 - $new}] "" $gate_time 1] [list $figures $gate_time]]
}

# Setup takes D to Q and D to QN with the data far before the edge as its
# reference. Hold has none, since the outputs stand still.
proc latch::reference {search passed result} {
    lassign $result figures clock_time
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
# G pulse of the given width from t2 must store the new level on time. The
# search's offset is the width.
namespace eval latch::width {}

# G opens for the timed pulse two gaps in
proc latch::width::t2 {} {
    return [expr {2 * $latch::gap}]
}

proc latch::width::reference_key {search} {
    return ""
}

proc latch::width::search_run {search name vdd} {
    set ramp [sequential::width_ramp]
    set gap $latch::gap
    set t2 [t2]
    set width [dict get $search offset]
    set gate [list 1 [expr {$gap / 2}] 0 $ramp [expr {$t2 - $ramp / 2}] 1 $ramp [expr {$t2 + $width - $ramp / 2}] 0 $ramp]
    set data [list 0 $gap 1 50e-12]
    return [latch::run $name $vdd $gate $data {} [expr {$t2 + $gap}] [expr {min($ramp, 20e-12)}] \
        {v(G) v(D) v(q_dut) v(qn_dut)}]
}

proc latch::width::search_result {search path vdd} {
    set gap $latch::gap
    set t2 [t2]
    set wave [measure::read_wave $path]
    set times [measure::column $wave time]
    set gate_time [measure::crossing $times [measure::column $wave v(g)] [expr {0.5 * $vdd}] rise \
        [expr {$t2 - $gap / 4}] [expr {$t2 + $gap / 4}]]
    set figures [latch::output_figures $wave $vdd $gate_time [expr {$t2 + 0.95 * $gap}]]
    set reference [expr {[dict exists $search reference] ? [dict get $search reference] : ""}]
    return [list [latch::judge_outputs $figures $vdd 1 $reference $gate_time] \
        [latch::margin_outputs $figures $vdd 1 $reference $gate_time 0] [list $figures $gate_time]]
}

proc latch::width::reference {search passed result} {
    lassign $result figures gate_time
    if {!$passed} {
        error "the cell does not store with a full G pulse"
    }
    return [latch::delays $figures $gate_time]
}

# PIN CAPACITANCE
# D moves with G high, where it drives the storage node too, and G moves
# with D low and the latch holding low, so Q stands still.
proc latch::capacitance_deck {folder corner netlist ports} {
    set ramp [sequential::ramp 0.07]
    set gate [list 1 5e-9 0 $ramp 7e-9 1 $ramp]
    set data [list 0 1e-9 1 $ramp 3e-9 0 $ramp]
    set vdd [dict get $::corner_table $corner vdd]
    batch_deck $folder [fixture "mfab_cfglat_1 pin capacitance at $corner" $corner $netlist $ports {dut} {}] \
        [list [run wave $vdd $gate $data {} 9e-9 5e-12 {v(G) v(D) i(vG) i(vD)}]]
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
    set slew [lindex $slews end]
    set runs [lmap kind {through open} {arc_run $kind $vdd $kind $slew $load}]
    set fixture [arc_fixture "mfab_cfglat_1 load search at $capacitance_corner" $capacitance_corner $netlist $ports]
    set waves [run_batches [file join $folder [format %.6f $load]] $fixture $runs $jobs]
    set found {}
    foreach kind {through open} {
        set path [dict get $waves $kind]
        if {[catch {arc_result $path $vdd $kind $slew $load} result]} {
            error "$result (in $path)"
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
    variable gap

    set setup [sequential::setup $options $cell {D G Q QN VDD VSS}]
    dict with setup {}

    # LEAKAGE AND CAPACITANCE
    set leakage_folder [file join $run leakage]
    set states [logic::states {D G}]
    ::leakage_deck $leakage_folder "$cell leakage at $corner" $corner $netlist $cell $ports {outputs {}} $states
    set capacitance_folder [file join $run capacitance]
    set windows [capacitance_deck $capacitance_folder $corner $netlist $ports]
    run_folders [list $leakage_folder $capacitance_folder] $jobs
    dict incr ::run_count transients
    set leakages [read_leakage [file join $leakage_folder deck.log] [llength $states]]
    set capacitance [capacitance_result $capacitance_folder $vdd $windows]

    # ARCS
    set runs {}
    foreach kind {through open} {
        foreach slew $slews s [lsearch -all $slews *] {
            foreach load $loads l [lsearch -all $loads *] {
                lappend runs [arc_run ${kind}_s${s}_l$l $vdd $kind $slew $load]
            }
        }
    }
    set waves [run_batches [file join $run arcs] [arc_fixture "$cell arcs at $corner" $corner $netlist $ports] \
        $runs $jobs]
    set arcs [dict create]
    foreach kind {through open} {
        foreach slew $slews s [lsearch -all $slews *] {
            foreach load $loads l [lsearch -all $loads *] {
                set path [dict get $waves ${kind}_s${s}_l$l]
                if {[catch {arc_result $path $vdd $kind $slew $load} result]} {
                    error "$result (in $path)"
                }
                dict for {output edges} $result {
                    dict for {direction figures} $edges {
                        dict for {key value} $figures {
                            dict set arcs $kind $output $direction $key $s $l $value
                        }
                    }
                }
            }
        }
    }

    # CONSTRAINTS
    # Setup and hold of D against G falling, over data slew and G slew.
    set single [fixture "$cell at $corner" $corner $netlist $ports {dut} {}]
    set tables [dict create]
    foreach kind {setup hold} {
        foreach data {rise fall} {
            dict set tables ${kind}_${data}_ [dict create kind $kind edge fall data $data]
        }
    }
    set values [sequential::constraint_tables $tables [file join $run constraints] $single $vdd $jobs latch]
    set constraints [dict create]
    foreach kind {setup hold} {
        foreach data {rise fall} {
            dict set constraints $kind $data [dict get $values ${kind}_${data}_]
        }
    }

    # MINIMUM PULSE WIDTH OF G HIGH
    set searches [dict create width [dict create kind width offset [expr {0.9 * $gap}] seed 0.3e-9 \
        first_step $sequential::first_step floor [sequential::width_ramp]]]
    set searches [sequential::run_searches $searches [file join $run width] $single $vdd $jobs latch::width]
    set width [dict get $searches width pass]

    # MAXIMUM CAPACITANCE
    set max_capacitance [dict create]
    foreach output $outputs {
        set given [given_capacitance $options $cell $output [lindex $loads 0] [lindex $loads end]]
        if {$given ne ""} {
            dict set max_capacitance $output $given
            continue
        }
        set search [file join $run max_capacitance $output]
        set probe [list latch::output_slew $netlist $ports $output $search $jobs]
        dict set max_capacitance $output \
            [load_search $probe [lindex $loads 0] [lindex $loads end] [lindex $slews end] $capacitance_steps]
    }

    set library [liberty_library $corner $vdd $arcs $constraints $width $capacitance $states $leakages $max_capacitance]
    liberty::write [dict get $options -out] $library "$cell at $corner, written by char/latch.tcl from $netlist"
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
