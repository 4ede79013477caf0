source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

# LIMITS
# The STA's figure comes from Liberty tables, which miss ngspice by up to
# 5% between grid points (the bound of the interpolation test), and it
# starts the chain on an ideal edge where the deck has a 10 ps ramp.
# 10% leaves room for both and still catches a chain twice as slow or fast.
set delay_tolerance 0.10

set chain_cell mfab_inv_1
set chain_input A
set chain_output Y

# EDGES (s)
# The characteriser's fastest slew. Each edge gets 10 ns, about four times the
# slow corner's STA figure, to travel the chain and settle. The step cap
# bounds the quiet stretches only, as ngspice shortens its steps on every
# edge: a 2 ps cap moves the delays by under 0.05%.
set chain_ramp 10e-12
set chain_rise 100e-12
set chain_span 10e-9
set chain_step 10e-12

# STA REPORT
# Period in seconds from the one "worst MODE PERIOD ns toggle RATE GHz" line.
proc sta_period {path} {
    if {![file exists $path]} {
        error "there is no STA report $path"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -glob [split [read $channel] \n] {worst*}]
    close $channel
    if {[llength $lines] == 0} {
        error "the STA report $path has no worst line"
    }
    if {[llength $lines] > 1} {
        error "the STA report $path has [llength $lines] worst lines"
    }
    set line [lindex $lines 0]
    if {![regexp {^worst \S+ (\d+\.\d+) ns toggle \d+\.\d+ GHz$} $line -> period]
            || $period <= 0} {
        error "the STA report $path has an unreadable worst line '$line'"
    }
    return [expr {$period * 1e-9}]
}

# NETLIST
# Nets of the chain in order from one port to the other, read from the
# routed Verilog. Every instance must be a chain cell on the chain.
proc chain_nets {path from to} {
    global chain_cell chain_input chain_output
    if {![file exists $path]} {
        error "there is no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text

    set next [dict create]
    set count 0
    foreach statement [split $text \;] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq "" || [lindex [split $statement " ("] 0] in {module input output inout wire endmodule}} {
            continue
        }
        if {![regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance body]} {
            error "$path: unreadable statement '$statement'"
        }
        if {$cell ne $chain_cell} {
            error "$path: instance $instance is a $cell, not a $chain_cell"
        }
        set pins [dict create]
        foreach {connection pin net} [regexp -all -inline {\.(\w+) ?\( ?([^()\s]+) ?\)} $body] {
            dict set pins $pin $net
        }
        set rest [string trim [regsub -all {\.\w+ ?\( ?[^()\s]+ ?\)|,} $body ""]]
        if {$rest ne "" || [lsort [dict keys $pins]] ne [lsort [list $chain_input $chain_output]]} {
            error "$path: instance $instance does not connect $chain_input and $chain_output alone"
        }
        dict set next [dict get $pins $chain_input] [dict get $pins $chain_output]
        incr count
    }

    set nets [list $from]
    while {[lindex $nets end] ne $to} {
        set net [lindex $nets end]
        if {![dict exists $next $net] || [llength $nets] > $count} {
            error "$path: the chain from $from stops at net $net"
        }
        lappend nets [dict get $next $net]
    }
    if {[llength $nets] - 1 != $count} {
        error "$path: [expr {$count - [llength $nets] + 1}] of $count instances lie off the chain from $from to $to"
    }
    return $nets
}

# PARASITICS
# Total capacitance in farads of each net named, the sum of the *CAP entries
# of its *D_NET. A coupling entry counts in full on each of its two nets.
proc spef_capacitances {path nets} {
    if {![file exists $path]} {
        error "there is no SPEF $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set unit ""
    set names [dict create]
    set totals [dict create]
    set section ""
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq "" || [string match //* $keyword]} {
            continue
        }
        if {[regexp {^\*[A-Z]} $keyword]} {
            switch -- $keyword {
                *C_UNIT {
                    lassign $words - scale name
                    set factors {PF 1e-12 FF 1e-15}
                    if {[llength $words] != 3 || ![measure::is_number $scale] || ![dict exists $factors $name]} {
                        error "$path line $number: unreadable capacitance unit '$line'"
                    }
                    set unit [expr {$scale * [dict get $factors $name]}]
                }
                *D_NET {
                    if {$net ne ""} {
                        error "$path line $number: *D_NET inside *D_NET $net"
                    }
                    if {[llength $words] != 3 || ![measure::is_number [lindex $words 2]]} {
                        error "$path line $number: unreadable *D_NET line '$line'"
                    }
                    set net [lindex $words 1]
                    if {[dict exists $names $net]} {
                        set net [dict get $names $net]
                    }
                    if {[dict exists $totals $net]} {
                        error "$path line $number: a second *D_NET for net $net"
                    }
                    dict set totals $net 0.0
                }
                *END {
                    set net ""
                }
            }
            set section $keyword
            continue
        }
        if {$section eq "*NAME_MAP" && [llength $words] == 2} {
            dict set names $keyword [lindex $words 1]
        } elseif {$section eq "*CAP" && $net ne ""} {
            set value [lindex $words end]
            if {[llength $words] ni {3 4} || ![measure::is_number $value]} {
                error "$path line $number: unreadable *CAP entry '$line'"
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
    }
    if {$net ne ""} {
        error "$path ends inside *D_NET $net"
    }
    if {$unit eq ""} {
        error "$path has no *C_UNIT"
    }
    set capacitances [dict create]
    foreach name $nets {
        if {![dict exists $totals $name]} {
            error "$path has no *D_NET for net $name of the chain"
        }
        dict set capacitances $name [expr {[dict get $totals $name] * $unit}]
    }
    return $capacitances
}

# DECK
# Wire resistance is left out: the wire delays in the STA report add up to
# 8.5 ps over the chain, 0.5% of it at tt.
proc chain_deck {folder corner netlist nets capacitances} {
    global corner_table cell_table chain_cell chain_input chain_output
    global chain_ramp chain_step transient_options abstol_per_volt
    kit_environment
    set vdd [dict get $corner_table $corner vdd]
    set ports [subcircuit_ports $netlist $chain_cell]
    check_ports $ports [dict get $cell_table $chain_cell]
    set lines [deck_header "$chain_cell chain of [expr {[llength $nets] - 1}] at $corner" $corner $netlist]
    lappend lines "vvdd VDD 0 $vdd" "vvss VSS 0 0"
    for {set k 1} {$k < [llength $nets]} {incr k} {
        set map [list $chain_input [lindex $nets $k-1] $chain_output [lindex $nets $k]]
        lappend lines "x$k [join [lmap port $ports {string map $map $port}]] $chain_cell"
    }
    set level 0
    foreach net $nets {
        lappend lines [format "c_%s %s 0 %.6g" $net $net [dict get $capacitances $net]]
        if {$net ne [lindex $nets 0]} {
            lappend lines ".nodeset v($net)=[expr {$level ? $vdd : 0}]"
        }
        set level [expr {!$level}]
    }
    lassign [chain_times] rise fall stop
    set input [lindex $nets 0]
    lappend lines [format "v%s %s 0 pwl(0 0 %.6g 0 %.6g %s %.6g %s %.6g 0)" $input $input \
        $rise [expr {$rise + $chain_ramp}] $vdd $fall $vdd [expr {$fall + $chain_ramp}]]
    lappend lines ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$chain_step / 10}] $stop $chain_step] \
        "wrdata wave.txt v($input) v([lindex $nets end])" "quit" ".endc" ".end"
    write_deck $folder $lines
}

proc chain_times {} {
    global chain_rise chain_span
    return [list $chain_rise [expr {$chain_rise + $chain_span}] [expr {$chain_rise + 2 * $chain_span}]]
}

# COMPARISON
proc agrees {sta simulated} {
    global delay_tolerance
    foreach value [list $sta $simulated] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a positive delay"
        }
    }
    expr {abs($simulated - $sta) <= $delay_tolerance * $sta}
}

# Reads every input before ngspice runs, so a missing or unreadable one fails
# at once. Returns the STA period and each input edge's delay and output
# direction, in seconds.
proc block_delay {corner report verilog spef netlist folder} {
    global corner_table
    if {![dict exists $corner_table $corner]} {
        error "no corner $corner in the corner table"
    }
    set sta [sta_period $report]
    set nets [chain_nets $verilog in out]
    set capacitances [spef_capacitances $spef $nets]
    file delete -force $folder
    chain_deck $folder $corner $netlist $nets $capacitances
    run_folders [list $folder] 1

    set vdd [dict get $corner_table $corner vdd]
    set wave [measure::read_wave [file join $folder wave.txt]]
    lassign [chain_times] rise fall stop
    set result [dict create sta $sta]
    foreach {edge from to} [list rise $rise $fall fall $fall $stop] {
        set measured [measure::edge $wave [lindex $nets 0] [lindex $nets end] $vdd $from $to]
        dict set result $edge [dict create delay [dict get $measured delay] direction [dict get $measured direction]]
    }
    dict set result simulated [measure::greatest [list [dict get $result rise delay] [dict get $result fall delay]]]
    return $result
}

proc figures {corner result} {
    set sta [dict get $result sta]
    set simulated [dict get $result simulated]
    format "%s: simulated %.4f ns (input rise %.4f ns, fall %.4f ns), STA %.4f ns, simulation %+.1f%% from STA" \
        $corner [expr {$simulated * 1e9}] [expr {[dict get $result rise delay] * 1e9}] \
        [expr {[dict get $result fall delay] * 1e9}] [expr {$sta * 1e9}] \
        [expr {100 * ($simulated - $sta) / $sta}]
}
