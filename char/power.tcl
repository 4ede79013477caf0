source [file join [file dirname [file normalize [info script]]] sequential.tcl]

# POWER FROM THE LIBERTY
# OpenSTA's report_power on one instance of each cell of a library, and the
# energy of one clock cycle of mfab_mmff_1 with D and Q held low, from the
# Liberty in OpenSTA and from ngspice on the extracted cell.
namespace eval power {
    # clock period (ns), slew of every input and of the clock (ns), load of
    # every output (pF) and the activity of the inputs
    variable period 4
    variable slew 0.06
    variable load 0.001
    variable activity 0.5

    # The flip-flop's case: Q loaded with 0.5 fF, D tied low, MA and MB on
    # the rails. One cycle settles the cell from its operating point and
    # three more are measured.
    variable q_load 0.0005
    variable modes {00 {MA 0 MB 0} 01 {MA 0 MB 1} 10 {MA 1 MB 0} 11 {MA 1 MB 1}}
    variable settle_cycles 1
    variable cycles 3

    # signoff's energy factor
    variable factor 1.35
}

proc power::usage {} {
    return "usage: tclsh char/power.tcl -corner tt -liberty FILE -netlist FILE -work FOLDER"
}

# LIBERTY PINS
# Signal pins of a cell as a list of name, direction and clock flag.
proc power::cell_pins {liberty cell} {
    set tree [liberty::read $liberty]
    set node [liberty::named_group $tree cell $cell]
    set pins {}
    foreach pin [liberty::groups $node pin] {
        set name [liberty::unquote [lindex $pin 2 0]]
        set direction [liberty::value $pin direction]
        if {$direction ni {input output}} {
            error "pin $name of $cell has direction '$direction'"
        }
        set clock [expr {![catch {liberty::value $pin clock} flag] && $flag eq "true"}]
        lappend pins [list $name $direction $clock]
    }
    return $pins
}

proc power::cells {liberty} {
    lmap node [liberty::groups [liberty::read $liberty] cell] {liberty::unquote [lindex $node 2 0]}
}

# One instance u of the cell in module top, each signal pin on a port of
# its own name.
proc power::instance_netlist {cell pins} {
    set names [lmap pin $pins {lindex $pin 0}]
    set lines [list "module top ([join $names {, }]);"]
    foreach pin $pins {
        lassign $pin name direction
        lappend lines "  $direction $name;"
    }
    lappend lines "  $cell u ([join [lmap name $names {string cat . $name ( $name )}] {, }]);" endmodule
    return [join $lines \n]
}

# OPENSTA
# Runs the commands after reading the Liberty and linking the netlist, and
# returns the power of instance u in W as a dict of internal, switching,
# leakage and total. A run that stops or prints no row for u fails.
proc power::sta_power {work liberty netlist commands} {
    file mkdir $work
    write_text [file join $work top.v] $netlist
    set script [list "read_liberty [file normalize $liberty]" "read_verilog top.v" "link_design top" \
        {*}$commands "report_power -instances \[get_cells u\] -digits 6"]
    write_text [file join $work power.tcl] [join $script \n]
    set here [pwd]
    cd $work
    set failed [catch {exec sta -no_init -exit power.tcl >& power.log} message]
    cd $here
    set channel [open [file join $work power.log]]
    set output [read $channel]
    close $channel
    if {$failed} {
        set last [lindex [split [string trim $output] \n] end]
        error "OpenSTA stopped: [expr {$last eq "" ? $message : $last}] (in $work)"
    }
    return [read_power $output $work]
}

proc power::read_power {output where} {
    set rows [regexp -all -inline -line {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u\s*$} $output]
    if {[llength $rows] != 5} {
        error "OpenSTA printed [expr {[llength $rows] / 5}] power rows for u (in $where)"
    }
    set result [dict create]
    foreach key {internal switching leakage total} value [lrange $rows 1 end] {
        if {![measure::is_number $value]} {
            error "OpenSTA printed '$value' as the $key power of u (in $where)"
        }
        dict set result $key $value
    }
    return $result
}

# Constraints of a cell on its own: a clock on every clock pin, every other
# input toggling at the set activity, and the set slew and load.
proc power::cell_commands {pins} {
    variable period
    variable slew
    variable load
    variable activity
    set clocks [lmap pin $pins {expr {[lindex $pin 2] ? [lindex $pin 0] : [continue]}}]
    set outputs [lmap pin $pins {expr {[lindex $pin 1] eq "output" ? [lindex $pin 0] : [continue]}}]
    set commands {}
    if {[llength $clocks]} {
        lappend commands "create_clock -name clock -period $period \[get_ports {$clocks}\]" \
            "set_clock_transition $slew \[get_clocks clock\]"
    } else {
        lappend commands "create_clock -name clock -period $period"
    }
    if {[llength $pins] > [llength $outputs]} {
        lappend commands "set_input_transition $slew \[all_inputs\]" \
            "set_power_activity -input -activity $activity"
    }
    if {[llength $outputs]} {
        lappend commands "set_load $load \[get_ports {$outputs}\]"
    }
    return $commands
}

proc power::cell_power {liberty cell work} {
    set pins [cell_pins $liberty $cell]
    sta_power $work $liberty [instance_netlist $cell $pins] [cell_commands $pins]
}

# FLIP-FLOP CYCLE
# Energy a clock cycle in fJ of mfab_mmff_1 in each mode from the Liberty:
# its whole power, D and Q held low, times the period.
proc power::flop_commands {mode} {
    variable period
    variable slew
    variable q_load
    set commands [list "create_clock -name clock -period $period \[get_ports CLK\]" \
        "set_clock_transition $slew \[get_clocks clock\]" \
        "set_input_transition $slew \[all_inputs\]" \
        "set_load $q_load \[get_ports Q\]" \
        "set_power_activity -input_ports D -activity 0 -duty 0" \
        "set_power_activity -pins u/Q -activity 0 -duty 0"]
    foreach {pin level} $mode {
        lappend commands "set_power_activity -input_ports $pin -activity 0 -duty $level"
    }
    return $commands
}

proc power::sta_energies {liberty work} {
    variable modes
    variable period
    set pins [cell_pins $liberty mfab_mmff_1]
    set energies [dict create]
    dict for {name mode} $modes {
        set power [sta_power [file join $work sta_$name] $liberty [instance_netlist mfab_mmff_1 $pins] \
            [flop_commands $mode]]
        dict set energies $name [expr {[dict get $power total] * $period * 1e6}]
    }
    return $energies
}

# One deck with a flip-flop in each mode on the same CLK and D, each with
# its own supply, its storage node and Q starting low.
proc power::flop_deck {folder corner netlist} {
    global corner_table
    variable modes
    variable period
    variable slew
    variable q_load
    variable settle_cycles
    variable cycles
    set vdd [dict get $corner_table $corner vdd]
    set ports [subcircuit_ports $netlist mfab_mmff_1]
    set ramp [measure::ramp [expr {$slew * 1e-9}]]
    set cycle [expr {$period * 1e-9}]
    set lines [deck_header "mfab_mmff_1 energy a clock cycle, D and Q low, at $corner" $corner $netlist]
    lappend lines [format "vCLK CLK 0 pulse(0 %s %.6g %.6g %.6g %.6g %.6g)" $vdd \
        [expr {$cycle / 2 - $ramp / 2}] $ramp $ramp [expr {$cycle / 2 - $ramp}] $cycle] "vD D 0 0"
    dict for {name mode} $modes {
        set map [dict create D D CLK CLK MA ma_$name MB mb_$name Q q_$name VDD vdd_$name VSS 0]
        lappend lines "x$name [join [lmap port $ports {dict get $map $port}]] mfab_mmff_1" \
            "vvdd_$name vdd_$name 0 $vdd" "cq_$name q_$name 0 [expr {$q_load * 1e-12}]" \
            ".ic v(x$name.$sequential::storage_node)=0"
        foreach {pin level} $mode {
            lappend lines "v[string tolower $pin]_$name [string tolower $pin]_$name 0 [expr {$level ? $vdd : 0}]"
        }
    }
    # windows start and end a quarter cycle after a falling edge, away
    # from both edges
    set from [expr {($settle_cycles + 0.25) * $cycle}]
    set to [expr {$from + $cycles * $cycle}]
    lappend lines ".option $::transient_options abstol=[expr {$::abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" [format "tran 10p %.6g 0 20p" $to]
    set names {}
    dict for {name mode} $modes {
        lappend lines [format "meas tran charge_%s integ i(vvdd_%s) from=%.6g to=%.6g" $name $name $from $to] \
            "meas tran q_high_$name max v(q_$name)" \
            "let energy_$name = -charge_$name * $vdd / $cycles * 1e15" \
            "let q_share_$name = q_high_$name / $vdd"
        lappend names energy_$name q_share_$name
    }
    lappend lines "print [join $names]" quit .endc .end
    write_deck $folder $lines
}

# Energy a cycle in fJ of each mode from the deck's log. Q must stay within
# 10% of VDD of its low rail throughout.
proc power::spice_energies {log} {
    variable modes
    measure::check_log $log
    set names {}
    foreach name [dict keys $modes] {
        lappend names energy_$name q_share_$name
    }
    set printed [measure::read_prints $log $names]
    set energies [dict create]
    foreach name [dict keys $modes] {
        if {[dict get $printed q_share_$name] > 0.1} {
            error "Q of the flip-flop in mode $name rises to [format %.4g [dict get $printed q_share_$name]] of VDD"
        }
        if {[dict get $printed energy_$name] <= 0} {
            error "the flip-flop in mode $name takes [dict get $printed energy_$name] fJ a cycle from its supply"
        }
        dict set energies $name [dict get $printed energy_$name]
    }
    return $energies
}

proc power::flop_spice {corner netlist work} {
    set folder [file join $work spice]
    file delete -force $folder
    flop_deck $folder $corner $netlist
    run_folders [list $folder] 1
    set channel [open [file join $folder deck.log]]
    set log [read $channel]
    close $channel
    spice_energies $log
}

# COMPARISON
# Each mode's ratio of the Liberty's energy to the simulated one, and the
# mode farthest from 1 on either side. A ratio outside the factor fails.
proc power::compare {spice sta} {
    variable factor
    set rows {}
    set worst ""
    set distance -1
    dict for {name simulated} $spice {
        if {![dict exists $sta $name]} {
            error "the Liberty gives no energy for mode $name"
        }
        set ratio [expr {[dict get $sta $name] / $simulated}]
        set far [expr {$ratio > 0 ? abs(log($ratio)) : Inf}]
        set passed [expr {$ratio >= 1.0 / $factor && $ratio <= $factor}]
        lappend rows [list $name $simulated [dict get $sta $name] $ratio $passed]
        if {$far > $distance} {
            set distance $far
            set worst $name
        }
    }
    if {![llength $rows]} {
        error "no mode to compare"
    }
    return [dict create rows $rows worst $worst]
}

# MAIN
proc power::main {arguments} {
    global corner_table
    variable factor
    set options [read_flags $arguments {-corner -liberty -netlist -work} {-corner -liberty -netlist -work} [usage]]
    kit_environment
    set corner [dict get $options -corner]
    if {![dict exists $corner_table $corner]} {
        error "no corner $corner in the corner table"
    }
    set work [dict get $options -work]
    set liberty [dict get $options -liberty]
    set failures 0
    puts "| cell | internal (uW) | switching (uW) | leakage (nW) |"
    puts "|---|---|---|---|"
    foreach cell [cells $liberty] {
        if {[catch {cell_power $liberty $cell [file join $work cells $cell]} power]} {
            puts "| $cell | $power | | |"
            incr failures
            continue
        }
        puts [format "| %s | %.4g | %.4g | %.4g |" $cell [expr {[dict get $power internal] * 1e6}] \
            [expr {[dict get $power switching] * 1e6}] [expr {[dict get $power leakage] * 1e9}]]
    }
    set comparison [compare [flop_spice $corner [dict get $options -netlist] $work] [sta_energies $liberty $work]]
    puts "\n| mode | ngspice (fJ a cycle) | OpenSTA (fJ a cycle) | ratio |"
    puts "|---|---|---|---|"
    foreach row [dict get $comparison rows] {
        lassign $row name simulated timed ratio passed
        puts [format "| %s | %.1f | %.1f | %.3f%s |" $name $simulated $timed $ratio [expr {$passed ? "" : " outside $factor"}]]
        if {!$passed} {
            incr failures
        }
    }
    if {$failures} {
        error "$failures of the figures above failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {power::main $argv} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
