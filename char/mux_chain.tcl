source [file join [file dirname [file normalize [info script]]] char.tcl]

# MUX IN A CHAIN
# Five muxes in a row, each passing A0 and driving the next one's A0 plus
# 5 fF of wire, with a ramp of the given slew into the first. Stages 2 to 4
# each see a mux before and after them, as in a routing path, and their
# delay and energy per transition are averaged. Each stage has a supply of
# its own; a stage's energy is the charge its supply delivers over the
# transition's window, less the leakage at the window's start, times VDD.
namespace eval chain {
    variable stages 5
    variable timed {2 3 4}
    variable wire 5e-15
    variable window 2e-9
    variable lead 0.2e-9
    # pins of each cell with A0 selected, the chain's input on A0
    variable cells {
        mfab_rmux4_1 {Y Y A0 in A1 0 A2 0 A3 0 S0 1 S1 0 S2 0 S3 0}
        sg13g2_mux4_1 {X Y A0 in A1 0 A2 0 A3 0 S0 0 S1 0}
    }
}

proc chain::usage {} {
    return "usage: tclsh char/mux_chain.tcl -cell CELL -netlist FILE -corner CORNER -slew NS -work FOLDER"
}

# Deck of the chain; returns the input's rise and fall times.
proc chain::deck {folder cell netlist corner ramp} {
    global corner_table
    variable cells
    variable stages
    variable wire
    variable window
    variable lead
    if {![dict exists $cells $cell]} {
        error "no chain pins for $cell"
    }
    set vdd [dict get $corner_table $corner vdd]
    set ports [subcircuit_ports $netlist $cell]
    set pins [dict get $cells $cell]
    set rise $lead
    set fall [expr {$lead + $window}]
    set stop [expr {$fall + $window}]
    set lines [deck_header "$cell chain at $corner" $corner $netlist]
    lappend lines "vhigh high 0 $vdd" \
        [format "vin a0_1 0 pwl(0 0 %.6g 0 %.6g %s %.6g %s %.6g 0)" $rise [expr {$rise + $ramp}] $vdd \
            $fall $vdd [expr {$fall + $ramp}]]
    for {set k 1} {$k <= $stages} {incr k} {
        set map [dict create VDD vdd_$k VSS 0]
        foreach {pin level} [lrange $pins 2 end] {
            dict set map $pin [expr {$level eq "in" ? "a0_$k" : ($level ? "high" : "0")}]
        }
        dict set map [lindex $pins 0] [expr {$k < $stages ? "a0_[expr {$k + 1}]" : "y_$k"}]
        lappend lines "x$k [join [lmap port $ports {dict get $map $port}]] $cell" "vvdd_$k vdd_$k 0 $vdd" \
            "cwire_$k [dict get $map [lindex $pins 0]] 0 $wire"
    }
    set vectors {v(a0_1)}
    for {set k 2} {$k <= $stages} {incr k} {
        lappend vectors v(a0_$k)
    }
    lappend vectors v(y_$stages)
    for {set k 1} {$k <= $stages} {incr k} {
        lappend vectors i(vvdd_$k)
    }
    lappend lines ".option [set ::transient_options] abstol=[expr {$::abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$ramp / 100}] $stop [expr {max($ramp / 50, 2e-12)}]] \
        "wrdata wave.txt [join $vectors]" quit .endc .end
    write_deck $folder $lines
    return [list $rise $fall $stop]
}

# Node at the input of stage k, or the last stage's output.
proc chain::node {k} {
    variable stages
    return [expr {$k <= $stages ? "a0_$k" : "y_$stages"}]
}

# Delay per stage for each output edge (s) and energy per stage and
# transition (J), averaged over the timed stages.
proc chain::figures {wave vdd times} {
    variable timed
    lassign $times rise fall stop
    set times [measure::column $wave time]
    set result [dict create]
    foreach {edge from to} [list rise $rise $fall fall $fall $stop] {
        set delays {}
        set energies {}
        foreach k $timed {
            set in [measure::crossing $times [measure::column $wave v([node $k])] [expr {0.5 * $vdd}] $edge $from $to]
            set out [measure::crossing $times [measure::column $wave v([node [expr {$k + 1}]])] [expr {0.5 * $vdd}] $edge $from $to]
            if {$out <= $in} {
                error "stage $k's output crosses before its input on the $edge"
            }
            lappend delays [expr {$out - $in}]
            set current [measure::column $wave i(vvdd_$k)]
            set charge [expr {-[measure::integral $times $current $from $to]
                + [measure::value_at $times $current $from] * ($to - $from)}]
            lappend energies [expr {$charge * $vdd}]
        }
        dict set result $edge delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
        dict set result $edge energy [expr {[tcl::mathop::+ {*}$energies] / [llength $energies]}]
    }
    return $result
}

proc chain::main {arguments} {
    global corner_table
    set options [read_flags $arguments {-cell -netlist -corner -slew -work} {-cell -netlist -corner -slew -work} [usage]]
    kit_environment
    set netlist [dict get $options -netlist]
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set corner [dict get $options -corner]
    if {![dict exists $corner_table $corner]} {
        error "no corner $corner in the corner table"
    }
    set folder [dict get $options -work]
    file delete -force $folder
    set ramp [expr {[measure::ramp [dict get $options -slew]] * 1e-9}]
    set times [deck $folder [dict get $options -cell] $netlist $corner $ramp]
    run_folders [list $folder] 1
    set channel [open [file join $folder deck.log]]
    measure::check_log [read $channel]
    close $channel
    set result [figures [measure::read_wave [file join $folder wave.txt]] [dict get $corner_table $corner vdd] $times]
    puts [format "| %s | %s | %.1f | %.1f | %.2f | %.2f |" $corner [dict get $options -cell] \
        [expr {[dict get $result rise delay] * 1e12}] [expr {[dict get $result fall delay] * 1e12}] \
        [expr {[dict get $result rise energy] * 1e15}] [expr {[dict get $result fall energy] * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chain::main $argv} message]} {
        puts stderr "mux_chain: $message"
        exit 1
    }
}
