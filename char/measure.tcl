namespace eval measure {
    # THRESHOLDS (percent of VDD)
    variable delay_level 50
    variable slew_lower 20
    variable slew_upper 80

    # Distance of an output from its rails, as a share of VDD, at the start
    # and at the end of its window. An edge that its window cuts short is
    # refused instead of measured.
    variable start_margin 0.10
    variable settle_margin 0.02

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Share of the swing between the slew levels. Tables hold slews as measured
# between them, as the kit's do, so this is no Liberty derate.
proc measure::slew_derate {} {
    variable slew_lower
    variable slew_upper
    return [expr {($slew_upper - $slew_lower) / 100.0}]
}

# Length of the straight full-swing ramp whose time between the slew levels
# is the table slew, as signoff's default driver has it.
proc measure::ramp {slew} {
    if {![is_number $slew] || $slew <= 0} {
        error "slew '$slew' is not a positive number"
    }
    return [expr {$slew / [slew_derate]}]
}

# NGSPICE LOGS
proc measure::check_log {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|\merror:|timestep too small|aborted|singular matrix|too many iterations|no convergence|no such command} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# PRINTED VALUES
# Reads "name = value" lines as ngspice's print writes them, for the names given.
proc measure::read_prints {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![is_number $value]} {
            error "ngspice printed '$value' for $name, which is not a number"
        }
        if {[dict exists $values $name]} {
            error "ngspice printed $name twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no value for $name"
        }
    }
    return $values
}

# WAVEFORMS
# Reads a wrdata file written with wr_singlescale and wr_vecnames into a dict
# of columns keyed by lower-case vector name.
proc measure::read_wave {path} {
    if {![file exists $path]} {
        error "no waveform file [file tail $path]"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [string tolower [string trim [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "[file tail $path] does not begin with a header naming time"
    }
    if {[llength $lines] < 3} {
        error "[file tail $path] holds fewer than two time points"
    }

    set columns [llength $names]
    foreach name $names {
        if {[info exists column($name)]} {
            error "[file tail $path] names $name twice in its header"
        }
        set column($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[catch {llength $line} count] || $count != $columns} {
            error "line $row of [file tail $path] does not hold $columns numbers"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                error "line $row of [file tail $path] holds '$value', which is not a number"
            }
            lappend column($name) [expr {double($value)}]
        }
    }

    set previous -Inf
    foreach time $column(time) {
        if {$time < $previous} {
            error "time runs backwards in [file tail $path] at $time"
        }
        set previous $time
    }

    set wave [dict create]
    foreach name $names {
        dict set wave $name $column($name)
    }
    return $wave
}

proc measure::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "the waveform has no vector $name"
    }
    return [dict get $wave $name]
}

proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the simulated window"
    }
    set i [lsearch -sorted -real -bisect $times $time]
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# First time after from, and no later than to, at which values pass level in
# the given direction.
proc measure::crossing {times values level direction from to} {
    if {$to > [lindex $times end]} {
        error "the window ends at $to, after the simulation at [lindex $times end]"
    }
    set previous_time $from
    set previous [value_at $times $values $from]
    set i [expr {max(0, [lsearch -sorted -real -bisect $times $from] + 1)}]
    set count [llength $times]
    while {1} {
        if {$i < $count && [lindex $times $i] < $to} {
            set time [lindex $times $i]
            set value [lindex $values $i]
        } else {
            set time $to
            set value [value_at $times $values $to]
        }
        if {$time > $previous_time} {
            set crossed [expr {$direction eq "rise"
                ? ($previous < $level && $value >= $level)
                : ($previous > $level && $value <= $level)}]
            if {$crossed} {
                return [expr {$previous_time + ($time - $previous_time) * ($level - $previous) / ($value - $previous)}]
            }
        }
        if {$time >= $to} {
            break
        }
        set previous_time $time
        set previous $value
        incr i
    }
    error [format "no %s through %.4g V between %.6g s and %.6g s" \
        [expr {$direction eq "rise" ? "rise" : "fall"}] $level $from $to]
}

proc measure::integral {times values from to} {
    set sum 0.0
    set previous_time $from
    set previous [value_at $times $values $from]
    set i [expr {max(0, [lsearch -sorted -real -bisect $times $from] + 1)}]
    set count [llength $times]
    while {$i < $count && [lindex $times $i] < $to} {
        set time [lindex $times $i]
        set value [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
        incr i
    }
    set value [value_at $times $values $to]
    return [expr {$sum + 0.5 * ($value + $previous) * ($to - $previous_time)}]
}

# EDGES
# Delay from the input's to the output's delay level, and the output's slew
# between the slew levels as the tables hold it.
proc measure::edge {wave input output vdd from to} {
    variable delay_level
    variable slew_lower
    variable slew_upper
    variable start_margin
    variable settle_margin

    set times [column $wave time]
    set input_values [column $wave v($input)]
    set output_values [column $wave v($output)]

    set input_direction [expr {[value_at $times $input_values $from] < 0.5 * $vdd ? "rise" : "fall"}]
    set start [value_at $times $output_values $from]
    set direction [expr {$start < 0.5 * $vdd ? "rise" : "fall"}]
    set start_rail [expr {$direction eq "rise" ? 0.0 : $vdd}]
    set end_rail [expr {$vdd - $start_rail}]
    if {abs($start - $start_rail) > $start_margin * $vdd} {
        error [format "%s starts its %s at %.4g V, away from the rail" $output $direction $start]
    }

    set middle [expr {$delay_level / 100.0 * $vdd}]
    set input_time [crossing $times $input_values $middle $input_direction $from $to]
    set output_time [crossing $times $output_values $middle $direction $from $to]

    if {$direction eq "rise"} {
        set first [expr {$slew_lower / 100.0 * $vdd}]
        set second [expr {$slew_upper / 100.0 * $vdd}]
    } else {
        set first [expr {$slew_upper / 100.0 * $vdd}]
        set second [expr {$slew_lower / 100.0 * $vdd}]
    }
    set first_time [crossing $times $output_values $first $direction $from $to]
    set second_time [crossing $times $output_values $second $direction $first_time $to]

    set end [value_at $times $output_values $to]
    if {abs($end - $end_rail) > $settle_margin * $vdd} {
        error [format "%s ends its %s at %.4g V, not settled at the rail" $output $direction $end]
    }

    return [dict create direction $direction input_direction $input_direction \
        delay [expr {$output_time - $input_time}] \
        slew [expr {$second_time - $first_time}] \
        input_time $input_time]
}

# CHARGE
# Charge that a source delivers over a window, less its quiescent current:
# the current at the window's start until the input edge's middle, and the
# current at its end after it.
proc measure::charge {wave source from to middle} {
    set times [column $wave time]
    set current [column $wave i($source)]
    set delivered [expr {-[integral $times $current $from $to]}]
    set before [expr {-[value_at $times $current $from]}]
    set after [expr {-[value_at $times $current $to]}]
    return [expr {$delivered - $before * ($middle - $from) - $after * ($to - $middle)}]
}

# Charge into a load, through the zero-volt source that senses its current.
proc measure::load_charge {wave sense from to} {
    set times [column $wave time]
    return [integral $times [column $wave i($sense)] $from $to]
}

# WORST CASES
proc measure::greatest {values} {
    if {[llength $values] == 0} {
        error "no values to choose the greatest from"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# Entry by entry over tables of equal shape.
proc measure::greatest_table {tables} {
    if {[llength $tables] == 0} {
        error "no tables to choose the greatest from"
    }
    set shape [lmap row [lindex $tables 0] {llength $row}]
    foreach table $tables {
        if {[lmap row $table {llength $row}] ne $shape} {
            error "tables of unequal shape"
        }
    }
    set result {}
    set rows [llength $shape]
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < [lindex $shape $i]} {incr j} {
            lappend row [greatest [lmap table $tables {lindex $table $i $j}]]
        }
        lappend result $row
    }
    return $result
}
