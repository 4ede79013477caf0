source [file join [file dirname [file normalize [info script]]] char.tcl]

# SELECT FIGHT OF MFAB_RMUX4_1
# The current a mux draws from its supply and its data drivers when more
# than one select is high and the selected inputs stand apart, as a
# configuration that powers up uncleared leaves it. Each case is an
# operating point on the extracted cell.
namespace eval fight {
    # case: selects high and data levels
    variable cases {
        two  {selects {S0 S1} data {A0 1 A1 0 A2 0 A3 0}}
        four {selects {S0 S1 S2 S3} data {A0 1 A1 0 A2 1 A3 0}}
    }
    variable inputs {A0 A1 A2 A3 S0 S1 S2 S3}
}

proc fight::usage {} {
    return "usage: tclsh char/mux_fight.tcl -netlist FILE -corners {tt ss ff} -work FOLDER"
}

# One deck a corner, each case an operating point that prints the current
# from the mux's supply and from its data drivers.
proc fight::deck {folder corner netlist} {
    global corner_table
    variable cases
    variable inputs
    set vdd [dict get $corner_table $corner vdd]
    set ports [subcircuit_ports $netlist mfab_rmux4_1]
    set lines [deck_header "mfab_rmux4_1 select fight at $corner" $corner $netlist]
    lappend lines "xmux [join $ports] mfab_rmux4_1" "vvdd VDD 0 $vdd" "vvss VSS 0 0" "cy Y 0 5f"
    foreach pin $inputs {
        lappend lines "v$pin $pin 0 0"
    }
    lappend lines ".control" "set num_threads=1"
    dict for {name case} $cases {
        foreach pin $inputs {
            set level [expr {[dict exists $case data $pin] ? [dict get $case data $pin] : ($pin in [dict get $case selects])}]
            lappend lines "alter v$pin = [expr {$level ? $vdd : 0}]"
        }
        lappend lines "op" "let ${name}_supply = -i(vvdd)"
        foreach pin {A0 A1 A2 A3} {
            lappend lines "let ${name}_[string tolower $pin] = -i(v$pin)"
        }
        lappend lines "print ${name}_supply ${name}_a0 ${name}_a1 ${name}_a2 ${name}_a3" "destroy all"
    }
    lappend lines quit .endc .end
    write_deck $folder $lines
}

# Supply and driver currents in uA of each case, from a deck's log. The
# drivers' current is what the high data drivers deliver, which flows
# through the mux into the low ones.
proc fight::currents {log} {
    variable cases
    set names {}
    foreach name [dict keys $cases] {
        lappend names ${name}_supply ${name}_a0 ${name}_a1 ${name}_a2 ${name}_a3
    }
    measure::check_log $log
    set printed [measure::read_prints $log $names]
    set result [dict create]
    dict for {name case} $cases {
        set supply [expr {[dict get $printed ${name}_supply] * 1e6}]
        set drivers 0.0
        foreach {pin level} [dict get $case data] {
            if {$level} {
                set drivers [expr {$drivers + max(0.0, [dict get $printed ${name}_[string tolower $pin]] * 1e6)}]
            }
        }
        if {$supply < -1e-6} {
            error "the mux returns [format %.3g $supply] uA to its supply in case $name"
        }
        dict set result $name [dict create supply $supply drivers $drivers total [expr {$supply + $drivers}]]
    }
    return $result
}

proc fight::main {arguments} {
    global corner_table
    set options [read_flags $arguments {-netlist -corners -work} {-netlist -corners -work} [usage]]
    kit_environment
    set netlist [dict get $options -netlist]
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set folders {}
    foreach corner [dict get $options -corners] {
        if {![dict exists $corner_table $corner]} {
            error "no corner $corner in the corner table"
        }
        set folder [file join [dict get $options -work] $corner]
        file delete -force $folder
        deck $folder $corner $netlist
        lappend folders $folder
    }
    run_folders $folders 1
    puts "| corner | selects high | from the supply (uA) | from the data drivers (uA) |"
    puts "|---|---|---|---|"
    foreach corner [dict get $options -corners] folder $folders {
        set channel [open [file join $folder deck.log]]
        set log [read $channel]
        close $channel
        dict for {name figures} [currents $log] {
            puts [format "| %s | %s | %.1f | %.1f |" $corner $name [dict get $figures supply] [dict get $figures drivers]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fight::main $argv} message]} {
        puts stderr "mux_fight: $message"
        exit 1
    }
}
