source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

# CROSS CORNERS OF MFAB_MMFF_1
# The capture and hold check of the mmff_modes deck at the skewed corners,
# each at 1.08 and 1.32 V and at -40 and 125 C, on the extracted cells.
# Prints one figure a point, 1 where every mode captures and mode 11 holds,
# and capture_cross, 1 where every point does.
namespace eval cross {
    variable processes {sf fs}
    variable supplies {1.08 1.32}
    variable temperatures {-40 125}
    variable figures {capture_00 capture_01 capture_10 hold_11}
}

proc cross::usage {} {
    return "usage: tclsh benches/mmff_cross.tcl -flip-flop NETLIST -latch NETLIST -work FOLDER ?-jobs N?"
}

# Name of a point, as capture_sf_108_m40.
proc cross::point_name {process vdd temp} {
    set volts [string map {. {}} [format %.2f $vdd]]
    set degrees [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return capture_${process}_${volts}_$degrees
}

# Deck header of a point: the kit's model sections of its process with the
# typical resistors, capacitors and bipolars, as our corner table has them.
proc cross::header {title process vdd temp netlists} {
    global model_includes model_seed env
    set models [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice models]
    set lines [list "* $title"]
    foreach {file section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process cornerRES.lib res_typ \
            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt] {
        lappend lines ".lib [file join $models $file] $section"
    }
    foreach file $model_includes {
        lappend lines ".include [file join $models $file]"
    }
    lappend lines ".option seed=$model_seed" ".temp $temp" ".param vdd=$vdd"
    foreach netlist $netlists {
        lappend lines ".include \"[file normalize $netlist]\""
    }
    return $lines
}

# The mmff_modes deck below a point's header, one thread.
proc cross::deck {folder process vdd temp netlists} {
    set channel [open [file join [file dirname [file normalize [info script]]] mmff_modes.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set lines [header "mmff_modes at $process, $vdd V, $temp C" $process $vdd $temp $netlists]
    foreach line $body {
        lappend lines $line
        if {[string trim $line] eq ".control"} {
            lappend lines "set num_threads=1"
        }
    }
    write_deck $folder $lines
}

# 1 where every figure of a point's log is 1.
proc cross::point_result {log} {
    variable figures
    measure::check_log $log
    set printed [measure::read_prints $log $figures]
    foreach name $figures {
        if {[dict get $printed $name] != 1} {
            return 0
        }
    }
    return 1
}

proc cross::main {arguments} {
    variable processes
    variable supplies
    variable temperatures
    set options [job_count [read_flags $arguments {-flip-flop -latch -work -jobs} {-flip-flop -latch -work} [usage]]]
    kit_environment
    set netlists [list [dict get $options -flip-flop] [dict get $options -latch]]
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
    }
    set points {}
    foreach process $processes {
        foreach vdd $supplies {
            foreach temp $temperatures {
                set name [point_name $process $vdd $temp]
                set folder [file join [dict get $options -work] $name]
                file delete -force $folder
                deck $folder $process $vdd $temp $netlists
                lappend points $name $folder
            }
        }
    }
    run_folders [dict values $points] [dict get $options -jobs]
    set all 1
    foreach {name folder} $points {
        set channel [open [file join $folder deck.log]]
        set result [point_result [read $channel]]
        close $channel
        puts "$name = $result"
        set all [expr {$all && $result}]
    }
    puts "capture_cross = $all"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cross::main $argv} message]} {
        puts stderr "mmff_cross: $message"
        exit 1
    }
}
