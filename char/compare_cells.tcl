set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder char.tcl]

# PAIRS
# Each of our cells with its kit counterpart. A side lists its inputs, the
# output that carries the load, outputs left open and its function in
# Liberty syntax. A cell with storage names the node that holds its output's
# level, and its function reads that level as STORED. Legal, where given,
# limits the input states of leakage.
# A bench starts from a state and takes steps. Each step moves the pins it
# names at once, and a step labelled with an arc and an output edge is
# timed from the first pin it names. Every input must move somewhere, since
# its capacitance comes from its edges.
set pairs {
    mfab_cfglat_1 {
        arcs {
            data {ours "D to Q, G high" kit "D to Q, GATE high"}
            gate {ours "G rising, D held" kit "GATE rising, D held"}
        }
        pins {D {D D} G {G GATE}}
        states {
            ours "every input state, with both stored values while G is low"
            kit "every input state, with both stored values while GATE is low"
        }
        sides {
            ours {
                cell mfab_cfglat_1
                lef ours
                inputs {D G}
                output Q
                open {QN}
                storage store
                function "(D&G)|(STORED&!G)"
                benches {
                    data {
                        start {D 0 G 1}
                        steps {
                            {D 1} {data rise}
                            {D 0} {data fall}
                        }
                    }
                    gate {
                        start {D 0 G 1}
                        steps {
                            {G 0} {}
                            {D 1} {}
                            {G 1} {gate rise}
                            {G 0} {}
                            {D 0} {}
                            {G 1} {gate fall}
                        }
                    }
                }
            }
            kit {
                cell sg13g2_dlhq_1
                lef kit
                inputs {D GATE}
                output Q
                open {}
                storage qint
                function "(D&GATE)|(STORED&!GATE)"
                benches {
                    data {
                        start {D 0 GATE 1}
                        steps {
                            {D 1} {data rise}
                            {D 0} {data fall}
                        }
                    }
                    gate {
                        start {D 0 GATE 1}
                        steps {
                            {GATE 0} {}
                            {D 1} {}
                            {GATE 1} {gate rise}
                            {GATE 0} {}
                            {D 0} {}
                            {GATE 1} {gate fall}
                        }
                    }
                }
            }
        }
    }
    mfab_rmux4_1 {
        arcs {
            data {ours "A0 to Y, S0 high" kit "A0 to X, S0 and S1 low"}
            select {ours "S1 rising while S0 falls, A1 apart from A0" kit "S0 rising, S1 low, A1 apart from A0"}
        }
        pins {
            A0 {A0 A0} A1 {A1 A1} A2 {A2 A2} A3 {A3 A3}
            S0 {S0 S0} S1 {S1 S1} S2 {S2 ""} S3 {S3 ""}
        }
        states {
            ours "the states with exactly one select high"
            kit "every input state"
        }
        sides {
            ours {
                cell mfab_rmux4_1
                lef ours
                inputs {A0 A1 A2 A3 S0 S1 S2 S3}
                output Y
                open {}
                storage ""
                function "(A0&S0)|(A1&S1)|(A2&S2)|(A3&S3)"
                legal "(S0&!S1&!S2&!S3)|(!S0&S1&!S2&!S3)|(!S0&!S1&S2&!S3)|(!S0&!S1&!S2&S3)"
                benches {
                    data {
                        start {A0 0 A1 0 A2 0 A3 0 S0 1 S1 0 S2 0 S3 0}
                        steps {
                            {A0 1} {data rise}
                            {A0 0} {data fall}
                        }
                    }
                    select_rise {
                        start {A0 0 A1 1 A2 0 A3 0 S0 1 S1 0 S2 0 S3 0}
                        steps {
                            {S1 1 S0 0} {select rise}
                            {S0 1 S1 0} {}
                        }
                    }
                    select_fall {
                        start {A0 1 A1 0 A2 0 A3 0 S0 1 S1 0 S2 0 S3 0}
                        steps {
                            {S1 1 S0 0} {select fall}
                            {S0 1 S1 0} {}
                        }
                    }
                    pins {
                        start {A0 0 A1 0 A2 0 A3 0 S0 0 S1 1 S2 0 S3 0}
                        steps {
                            {A1 1} {} {A1 0} {}
                            {S2 1 S1 0} {} {A2 1} {} {A2 0} {}
                            {S3 1 S2 0} {} {A3 1} {} {A3 0} {}
                            {S0 1 S3 0} {}
                        }
                    }
                }
            }
            kit {
                cell sg13g2_mux4_1
                lef kit
                inputs {A0 A1 A2 A3 S0 S1}
                output X
                open {}
                storage ""
                function "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"
                benches {
                    data {
                        start {A0 0 A1 0 A2 0 A3 0 S0 0 S1 0}
                        steps {
                            {A0 1} {data rise}
                            {A0 0} {data fall}
                        }
                    }
                    select_rise {
                        start {A0 0 A1 1 A2 0 A3 0 S0 0 S1 0}
                        steps {
                            {S0 1} {select rise}
                            {S0 0} {}
                        }
                    }
                    select_fall {
                        start {A0 1 A1 0 A2 0 A3 0 S0 0 S1 0}
                        steps {
                            {S0 1} {select fall}
                            {S0 0} {}
                        }
                    }
                    pins {
                        start {A0 0 A1 0 A2 0 A3 0 S0 1 S1 0}
                        steps {
                            {A1 1} {} {A1 0} {}
                            {S1 1} {} {A3 1} {} {A3 0} {}
                            {S0 0} {} {A2 1} {} {A2 0} {}
                            {S1 0} {}
                        }
                    }
                }
            }
        }
    }
}

# An output is taken as settled at the end of an untimed step within this
# share of VDD from its rail, and a state of the leakage run likewise.
set level_margin 0.10

# OPTIONS
proc usage {} {
    return "usage: tclsh char/compare_cells.tcl -cell CELL -netlist FILE -kit_netlist FILE\
        -slew NS -load PF -out FILE ?-corners LIST? ?-note FILE? ?-run FOLDER? ?-jobs N?"
}

proc read_options {arguments} {
    set options [read_flags $arguments \
        {-cell -netlist -kit_netlist -slew -load -out -corners -note -run -jobs} \
        {-cell -netlist -kit_netlist -slew -load -out} [usage]]
    set options [job_count [dict merge {-corners {tt ss} -note "" -run build/compare} $options]]
    foreach flag {-slew -load} {
        set value [dict get $options $flag]
        if {![measure::is_number $value] || !($value > 0)} {
            error "$flag is '$value', not a positive number"
        }
    }
    set corners [dict get $options -corners]
    if {![llength $corners] || [llength [lsort -unique $corners]] != [llength $corners]} {
        error "-corners must name each corner once: '$corners'"
    }
    return $options
}

# AREA
proc lef_path {side root} {
    global env
    set cell [dict get $side cell]
    switch -- [dict get $side lef] {
        ours {return [file join $root cells $cell $cell.lef]}
        kit {return [file join $env(PDK_ROOT) $env(PDK) libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]}
    }
    error "$cell takes its LEF from '[dict get $side lef]', neither ours nor kit"
}

# Area in um2 from the SIZE of the cell's MACRO.
proc lef_area {path cell} {
    if {![file exists $path]} {
        error "there is no LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$inside && [lindex $words 0] eq "END" && [lindex $words 1] eq $cell} {
            break
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height semicolon
            if {$by ne "BY" || $semicolon ne ";" || [llength $words] != 5
                || ![measure::is_number $width] || ![measure::is_number $height]
                || !($width > 0) || !($height > 0)} {
                error "$path gives $cell the size '[string trim $line]'"
            }
            return [expr {$width * $height}]
        }
    }
    error "$path gives no SIZE of $cell"
}

# PINS
proc check_pins {ports side netlist} {
    global supply_pins
    set cell [dict get $side cell]
    set pins [concat [dict get $side inputs] [list [dict get $side output]] [dict get $side open] $supply_pins]
    foreach pin $pins {
        if {$pin ni $ports} {
            error "$netlist: $cell has no pin $pin"
        }
    }
    foreach port $ports {
        if {$port ni $pins} {
            error "$netlist: $cell has a pin $port that the comparison does not drive"
        }
    }
}

# LOGIC
proc output_level {side levels} {
    return [logic::evaluate [dict get $side function] $levels]
}

# Levels at the start of a bench. A cell with storage must hold a start
# state that sets its output whatever it stored before.
proc start_levels {side bench} {
    set levels [dict get $bench start]
    foreach pin [dict get $side inputs] {
        if {![dict exists $levels $pin]} {
            error "the start of a bench of [dict get $side cell] sets no level on $pin"
        }
    }
    if {[dict get $side storage] ne ""} {
        set stored_low [output_level $side [dict merge $levels {STORED 0}]]
        set stored_high [output_level $side [dict merge $levels {STORED 1}]]
        if {$stored_low != $stored_high} {
            error "the start of a bench of [dict get $side cell] leaves [dict get $side output] undetermined"
        }
        dict set levels STORED $stored_low
    }
    return $levels
}

# Each step's levels after it, and the stored level following the output.
proc step_levels {side bench} {
    set levels [start_levels $side $bench]
    set result {}
    foreach {moves label} [dict get $bench steps] {
        foreach {pin level} $moves {
            if {$pin ni [dict get $side inputs]} {
                error "a step of a bench of [dict get $side cell] moves $pin, which is no input"
            }
            if {[dict get $levels $pin] == $level} {
                error "a step of a bench of [dict get $side cell] moves $pin to $level, where it stands already"
            }
            dict set levels $pin $level
        }
        if {[dict get $side storage] ne ""} {
            dict set levels STORED [output_level $side $levels]
        }
        lappend result $levels
    }
    return $result
}

# States of the leakage run: the legal input states, and for a cell with
# storage each stored level that the state holds.
proc leakage_states {side} {
    set pins [dict get $side inputs]
    if {[dict get $side storage] ne ""} {
        lappend pins STORED
    }
    set legal ""
    if {[dict exists $side legal]} {
        set legal [dict get $side legal]
    }
    set states {}
    foreach state [logic::states $pins] {
        if {![logic::allowed $legal $state]} {
            continue
        }
        if {[dict exists $state STORED] && [output_level $side $state] != [dict get $state STORED]} {
            continue
        }
        lappend states $state
    }
    return $states
}

# DECKS
# The time each step starts, then the end of the run and the largest
# step, rounded as the deck writes them. Every step gets the window that
# char.tcl gives an edge at this slew and load.
proc step_times {count ramp load} {
    lassign [edge_times $ramp $load 1] rise fall stop step
    set span [expr {$fall - $rise}]
    set times {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {double([format %.6g [expr {$rise + $k * $span}]])}]
    }
    return [list $times $step]
}

proc bench_deck {folder title corner netlist ports side bench ramp load times step} {
    global corner_table transient_options abstol_per_volt
    set vdd [dict get $corner_table $corner vdd]
    set inputs [dict get $side inputs]
    set output [dict get $side output]
    set lines [deck_header $title $corner $netlist]
    lappend lines "xdut [join $ports] [dict get $side cell]" "vvdd VDD 0 $vdd" "vvss VSS 0 0"

    set levels [start_levels $side $bench]
    foreach pin $inputs {
        set points [list 0 [expr {[dict get $levels $pin] ? $vdd : 0}]]
        set k 0
        foreach {moves label} [dict get $bench steps] {
            if {[dict exists $moves $pin]} {
                set from [expr {[dict get $levels $pin] ? $vdd : 0}]
                set to [expr {[dict get $moves $pin] ? $vdd : 0}]
                set start [lindex $times $k]
                lappend points [format %.6g $start] $from [format %.6g [expr {$start + $ramp}]] $to
                dict set levels $pin [dict get $moves $pin]
            }
            incr k
        }
        lappend lines "v$pin $pin 0 pwl([join $points])"
    }

    lappend lines "vsense_$output $output load_$output 0" "cload_$output load_$output 0 $load"
    set vectors [concat [lmap pin $inputs {string cat v( $pin )}] [list v($output) i(vsense_$output) i(vvdd)] \
        [lmap pin $inputs {string cat i(v $pin )}]]
    lappend lines ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] [lindex $times end] $step] \
        "wrdata wave.txt [join $vectors]" "quit" ".endc" ".end"
    write_deck $folder $lines
}

# Every state is an instance of its own in one operating point. The output
# and the storage node start from the state's levels, so a latch settles
# into the value that the state stores.
proc state_deck {folder title corner netlist ports side states} {
    global corner_table
    set vdd [dict get $corner_table $corner vdd]
    set output [dict get $side output]
    set storage [dict get $side storage]
    set lines [deck_header $title $corner $netlist]
    lappend lines ".option klu gmin=1e-15 itl1=1000"
    set prints {}
    set k 0
    foreach state $states {
        lappend lines ".subckt state$k" "xdut [join $ports] [dict get $side cell]" "vvdd VDD 0 $vdd" "vvss VSS 0 0"
        set power "- $vdd * i(v.x$k.vvdd)"
        foreach pin [dict get $side inputs] {
            set volts [expr {[dict get $state $pin] ? $vdd : 0}]
            lappend lines "v$pin $pin 0 $volts"
            append power " - $volts * i(v.x$k.v$pin)"
        }
        lappend lines ".ends" "x$k state$k"
        set level [output_level $side $state]
        lappend lines ".nodeset v(x$k.$output)=[expr {$level ? $vdd : 0}]"
        if {$storage ne ""} {
            lappend lines ".nodeset v(x$k.xdut.$storage)=[expr {[dict get $state STORED] ? $vdd : 0}]"
        }
        lappend prints "let leak$k = $power" "print leak$k" "let level$k = v(x$k.$output)" "print level$k"
        incr k
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$prints "quit" ".endc" ".end"
    write_deck $folder $lines
}

# RUNS
# Writes the decks of one side at one corner, each in a folder of its own
# under root, and returns them as {bench {folder F times T}} with the
# operating point under the name leakage.
proc side_runs {root corner netlist side slew load} {
    set cell [dict get $side cell]
    set ports [subcircuit_ports $netlist $cell]
    check_pins $ports $side $netlist
    set storage [dict get $side storage]
    if {$storage ne ""} {
        set channel [open $netlist]
        set text [read $channel]
        close $channel
        set pattern [string map [list NODE $storage] {^[^*.\s]\S*\s.*\mNODE\M}]
        if {![regexp -line $pattern $text]} {
            error "$netlist: $cell has no node $storage to store its output's level"
        }
    }
    set ramp [expr {[measure::ramp $slew] * 1e-9}]
    set farads [expr {$load * 1e-12}]
    set runs [dict create]
    dict for {name bench} [dict get $side benches] {
        if {$name eq "leakage"} {
            error "$cell has a bench named leakage, which is the operating point's name"
        }
        step_levels $side $bench
        lassign [step_times [expr {[llength [dict get $bench steps]] / 2}] $ramp $farads] times step
        set folder [file join $root $name]
        bench_deck $folder "$cell bench $name, slew $slew ns, load $load pF at $corner" \
            $corner $netlist $ports $side $bench $ramp $farads $times $step
        dict set runs $name [dict create folder $folder times $times]
    }
    set folder [file join $root leakage]
    state_deck $folder "$cell leakage at $corner" $corner $netlist $ports $side [leakage_states $side]
    dict set runs leakage [dict create folder $folder times {}]
    return $runs
}

# MEASUREMENT
# Figures of one bench's waveform: each timed step's delay and energy under
# its label, and a capacitance sample {pin farads} of every edge of every
# pin. A failure names the waveform's folder.
proc measure_bench {wave_path side bench times vdd} {
    if {[catch {bench_figures $wave_path $side $bench $times $vdd} result]} {
        error "$result (in [file dirname $wave_path])"
    }
    return $result
}

proc bench_figures {wave_path side bench times vdd} {
    global level_margin
    set wave [measure::read_wave $wave_path]
    set output [dict get $side output]
    set series [measure::column $wave time]
    set output_values [measure::column $wave v($output)]
    set before [start_levels $side $bench]
    set arcs [dict create]
    set samples {}
    set k 0
    foreach {moves label} [dict get $bench steps] after [step_levels $side $bench] {
        set from [lindex $times $k]
        set to [lindex $times $k+1]

        # CAPACITANCE
        foreach {pin level} $moves {
            set direction [expr {$level ? "rise" : "fall"}]
            set middle [measure::crossing $series [measure::column $wave v($pin)] [expr {$vdd / 2.0}] $direction $from $to]
            set charge [measure::charge $wave v$pin $from $to $middle]
            if {$direction eq "fall"} {
                set charge [expr {-$charge}]
            }
            if {$charge <= 0} {
                error "$pin takes no charge on its $direction in step [expr {$k + 1}]"
            }
            lappend samples [list $pin [expr {$charge / $vdd}]]
        }

        # OUTPUT
        set old [output_level $side $before]
        set new [output_level $side $after]
        if {$label ne ""} {
            lassign $label arc expected
            if {$new == $old || $expected ne [expr {$new ? "rise" : "fall"}]} {
                error "step [expr {$k + 1}] is labelled $arc $expected, but by its function $output goes from $old to $new"
            }
            if {[dict exists $arcs $arc $expected]} {
                error "the bench times $arc $expected twice"
            }
            set input [lindex $moves 0]
            set edge [measure::edge $wave $input $output $vdd $from $to]
            if {[dict get $edge direction] ne $expected} {
                error "$output moves against its function when $input moves in step [expr {$k + 1}]"
            }
            set middle [dict get $edge input_time]
            set supply [measure::charge $wave vvdd $from $to $middle]
            if {$expected eq "rise"} {
                set supply [expr {$supply - [measure::load_charge $wave vsense_$output $from $to]}]
            }
            dict set arcs $arc $expected [dict create delay [dict get $edge delay] energy [expr {$supply * $vdd}]]
        }
        set end [measure::value_at $series $output_values $to]
        if {abs($end - ($new ? $vdd : 0)) > $level_margin * $vdd} {
            error [format "%s ends step %d at %.4g V, not at %s" $output [expr {$k + 1}] $end [expr {$new ? "VDD" : "VSS"}]]
        }
        set before $after
        incr k
    }
    return [dict create arcs $arcs samples $samples]
}

# Greatest capacitance of each pin over its samples, each {pin farads}.
proc pin_capacitances {samples} {
    set by_pin [dict create]
    foreach sample $samples {
        lassign $sample pin farads
        dict lappend by_pin $pin $farads
    }
    set result [dict create]
    dict for {pin values} $by_pin {
        dict set result $pin [measure::greatest $values]
    }
    return $result
}

# Leakage of each state in W, after checking that the output of every
# state stands at the level its function gives.
proc state_leakages {log_path side states vdd} {
    global level_margin
    if {![file exists $log_path]} {
        error "there is no operating point log $log_path"
    }
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    set names {}
    for {set k 0} {$k < [llength $states]} {incr k} {
        lappend names leak$k level$k
    }
    set printed [measure::read_prints $log $names]
    set leakages {}
    set k 0
    foreach state $states {
        set volts [dict get $printed level$k]
        set expected [expr {[output_level $side $state] ? $vdd : 0}]
        if {abs($volts - $expected) > $level_margin * $vdd} {
            error "[dict get $side output] stands at $volts V in state [logic::condition $state], not at $expected V (in [file dirname $log_path])"
        }
        set watts [dict get $printed leak$k]
        if {$watts < -1e-15} {
            error "leak$k is negative ($watts W) (in [file dirname $log_path])"
        }
        lappend leakages $watts
        incr k
    }
    return $leakages
}

# Figures of one side from its finished runs: arcs, pin capacitance and
# the mean leakage over the states with their count.
proc side_figures {runs side vdd} {
    set arcs [dict create]
    set samples {}
    dict for {name bench} [dict get $side benches] {
        set run [dict get $runs $name]
        set figures [measure_bench [file join [dict get $run folder] wave.txt] $side $bench [dict get $run times] $vdd]
        dict for {arc edges} [dict get $figures arcs] {
            dict for {edge values} $edges {
                if {[dict exists $arcs $arc $edge]} {
                    error "[dict get $side cell] times $arc $edge in two benches"
                }
                dict set arcs $arc $edge $values
            }
        }
        lappend samples {*}[dict get $figures samples]
    }
    set capacitances [pin_capacitances $samples]
    foreach pin [dict get $side inputs] {
        if {![dict exists $capacitances $pin]} {
            error "$pin of [dict get $side cell] moves in no bench"
        }
    }
    set states [leakage_states $side]
    set leakages [state_leakages [file join [dict get $runs leakage folder] deck.log] $side $states $vdd]
    return [dict create arcs $arcs capacitance $capacitances \
        leakage [expr {[tcl::mathop::+ {*}$leakages] / [llength $leakages]}] states [llength $states]]
}

# COMPARISON
proc compare {options arguments} {
    global pairs corner_table
    set cell [dict get $options -cell]
    if {![dict exists $pairs $cell]} {
        error "no comparison for $cell"
    }
    set pair [dict get $pairs $cell]
    set root [pwd]
    set netlists [dict create ours [dict get $options -netlist] kit [dict get $options -kit_netlist]]
    set slew [dict get $options -slew]
    set load [dict get $options -load]
    set note [dict get $options -note]
    if {$note ne "" && ![file exists $note]} {
        error "there is no note $note"
    }
    foreach corner [dict get $options -corners] {
        if {![dict exists $corner_table $corner]} {
            error "no corner $corner in the corner table"
        }
    }

    set areas [dict create]
    dict for {side_name side} [dict get $pair sides] {
        dict set areas $side_name [lef_area [lef_path $side $root] [dict get $side cell]]
    }

    # DECKS
    set run_root [file join [dict get $options -run] $cell]
    file delete -force $run_root
    set runs [dict create]
    set folders {}
    foreach corner [dict get $options -corners] {
        dict for {side_name side} [dict get $pair sides] {
            set side_runs [side_runs [file join $run_root $corner $side_name] $corner \
                [dict get $netlists $side_name] $side $slew $load]
            dict set runs $corner $side_name $side_runs
            dict for {name run} $side_runs {
                lappend folders [dict get $run folder]
            }
        }
    }

    run_folders $folders [dict get $options -jobs]

    # RESULTS
    set figures [dict create]
    foreach corner [dict get $options -corners] {
        set vdd [dict get $corner_table $corner vdd]
        dict for {side_name side} [dict get $pair sides] {
            set side_figures [side_figures [dict get $runs $corner $side_name] $side $vdd]
            foreach arc [dict keys [dict get $pair arcs]] {
                foreach edge {rise fall} {
                    if {![dict exists $side_figures arcs $arc $edge]} {
                        error "no bench of [dict get $side cell] times $arc $edge"
                    }
                }
            }
            dict set figures $corner $side_name $side_figures
        }
    }
    write_note $options $arguments $pair $figures $areas $run_root
    return [llength $folders]
}

# DOCUMENT
proc number {format value} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} {
        return [string range $text 1 end]
    }
    return $text
}

proc quoted_word {word} {
    return [expr {[regexp {^[-A-Za-z0-9_./=]+$} $word] ? $word : "'$word'"}]
}

proc write_note {options arguments pair figures areas run_root} {
    global corner_table
    set sides [dict get $pair sides]
    set ours [dict get $sides ours cell]
    set kit [dict get $sides kit cell]
    set ours_output [dict get $sides ours output]
    set kit_output [dict get $sides kit output]
    # -jobs changes no figure, so the recorded command leaves it out
    set words {}
    foreach {flag value} $arguments {
        if {$flag ne "-jobs"} {
            lappend words $flag [quoted_word $value]
        }
    }
    set command "tclsh char/compare_cells.tcl [join $words]"

    set lines {}
    lappend lines "Generated by char/compare_cells.tcl, do not edit: `$command`." \
        "" "# $ours against $kit" "" \
        "Both cells are simulated in ngspice from the netlists that `signoff extract` writes\
        ([dict get $options -netlist] and [dict get $options -kit_netlist]), with the model sections,\
        supply and temperature of each corner as in our characterisation. Every input is driven\
        by an ideal straight ramp whose 20% to 80% time is [dict get $options -slew] ns, and\
        $ours_output of $ours and $kit_output of $kit each drive [dict get $options -load] pF."
    lappend lines "" "| | $ours | $kit |" "|---|---|---|"
    dict for {arc names} [dict get $pair arcs] {
        lappend lines "| $arc arc | [dict get $names ours] | [dict get $names kit] |"
    }
    lappend lines "| leakage states | [dict get $pair states ours] | [dict get $pair states kit] |"
    set open [lmap side {ours kit} {
        expr {[llength [dict get $sides $side open]] ? [join [dict get $sides $side open] ", "] : "none"}
    }]
    lappend lines "| outputs left open | [join $open " | "] |"

    set edge_names {rise rising fall falling}
    foreach corner [dict get $options -corners] {
        set row [dict get $corner_table $corner]
        lappend lines "" [format "## %s (%.2f V, %s C)" $corner [dict get $row vdd] [dict get $row temp]] "" \
            "| | $ours | $kit |" "|---|--:|--:|"
        lappend lines "| **delay (ps)** | | |"
        dict for {arc names} [dict get $pair arcs] {
            foreach edge {rise fall} {
                set values [lmap side {ours kit} {
                    number %.0f [expr {[dict get $figures $corner $side arcs $arc $edge delay] * 1e12}]
                }]
                lappend lines "| $arc, output [dict get $edge_names $edge] | [join $values " | "] |"
            }
        }
        lappend lines "| **energy per output transition (fJ)** | | |"
        dict for {arc names} [dict get $pair arcs] {
            foreach edge {rise fall} {
                set values [lmap side {ours kit} {
                    number %.2f [expr {[dict get $figures $corner $side arcs $arc $edge energy] * 1e15}]
                }]
                lappend lines "| $arc, output [dict get $edge_names $edge] | [join $values " | "] |"
            }
        }
        lappend lines "| **input capacitance (fF)** | | |"
        dict for {label pins} [dict get $pair pins] {
            set values {}
            set names {}
            foreach side {ours kit} pin $pins {
                if {$pin eq ""} {
                    lappend values "no pin"
                } else {
                    lappend values [number %.2f [expr {[dict get $figures $corner $side capacitance $pin] * 1e15}]]
                    lappend names $pin
                }
            }
            set names [lsort -unique $names]
            set name [expr {[llength $names] > 1 ? [join $names " and "] : $label}]
            lappend lines "| $name | [join $values " | "] |"
        }
        lappend lines "| **leakage and area** | | |"
        set values [lmap side {ours kit} {number %.1f [expr {[dict get $figures $corner $side leakage] * 1e12}]}]
        lappend lines "| mean leakage (pW) | [join $values " | "] |"
        set values [lmap side {ours kit} {dict get $figures $corner $side states}]
        lappend lines "| leakage states | [join $values " | "] |"
        set values [lmap side {ours kit} {number %.2f [dict get $areas $side]}]
        lappend lines "| area (um2) | [join $values " | "] |"
    }

    set corners [join [dict get $options -corners] ", "]
    lappend lines "" "## Method" "" \
        "Delay runs from the 50% point of the arc's first input to the 50% point of the output.\
        Energy per output transition is the charge drawn from VDD over the output's window, less\
        the quiescent current, times VDD, and on a rising output less the charge into the load.\
        An input's capacitance is the charge that its source delivers over its edge, less the\
        quiescent current, over the swing, the greatest over every edge of that input in the benches.\
        Leakage is the power drawn from VDD and the inputs at an operating point, the mean over\
        the states named above." \
        "" "| figure | made by |" "|---|---|" \
        "| delay, energy, input capacitance | `ngspice -b deck.sp`, a transient in each bench folder under $run_root/CORNER/SIDE/, at $corners |" \
        "| leakage | `ngspice -b deck.sp`, an operating point in $run_root/CORNER/SIDE/leakage, at $corners |" \
        "| area of $ours | SIZE in [lef_path [dict get $sides ours] {}] |" \
        "| area of $kit | SIZE in the kit's sg13g2_stdcell.lef |"

    if {[dict get $options -note] ne ""} {
        set channel [open [dict get $options -note]]
        set text [string trimright [read $channel]]
        close $channel
        lappend lines "" $text
    }

    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.tmp $out
}

# MAIN
proc compare_main {arguments} {
    set options [read_options $arguments]
    kit_environment
    file delete -force [dict get $options -out]

    set start [clock milliseconds]
    set runs [compare $options $arguments]
    puts [format "compare_cells: %s in %.1f s, %d ngspice runs on %d workers" \
        [dict get $options -cell] [expr {([clock milliseconds] - $start) / 1000.0}] $runs [dict get $options -jobs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare_main $argv} message]} {
        set cell ?
        if {[set i [lsearch -exact $argv -cell]] >= 0} {
            set cell [lindex $argv $i+1]
        }
        if {[set i [lsearch -exact $argv -out]] >= 0} {
            file delete -force [lindex $argv $i+1] [lindex $argv $i+1].tmp
        }
        puts stderr "compare_cells: $cell: $message"
        exit 1
    }
}
