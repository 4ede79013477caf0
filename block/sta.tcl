proc fail {message} {
    puts stderr "sta.tcl: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env($name)] || [string trim $env($name)] eq ""} {
        fail "$name is not set"
    }
    return [string trim $env($name)]
}

proc optional {name} {
    global env
    if {![info exists env($name)]} {
        return ""
    }
    return [string trim $env($name)]
}

proc one_line {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    join $lines {; }
}

proc readable {kind path} {
    if {![file exists $path]} {
        fail "$kind $path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$kind $path: not a readable file"
    }
}

# OpenSTA reads a simple attribute such as "capacitance : 0.0.01;" up to the
# first bad character without a warning, so every value that starts like a
# number must be one. A library revision is a string such as 1.0.0.
proc liberty_numbers {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(\w+)\s*:\s*([-+.0-9][^;\s]*)\s*;?\s*$} $line -> name value]
                && $name ne "revision"
                && ![string is double -strict $value]} {
            fail "Liberty $path line $number: '$value' is not a number"
        }
    }
}

# OpenSTA only warns on much of what it cannot read, so any text printed while
# an input is read fails the run.
proc quietly {what script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$status} {
        fail "$what: [string trim $message]"
    }
    if {[string trim $text] ne ""} {
        fail "$what: [one_line $text]"
    }
}

proc nanoseconds {picoseconds} {
    expr {$picoseconds / 1000.0}
}

proc figure {picoseconds} {
    format "%.4f ns toggle %.3f GHz" [nanoseconds $picoseconds] [expr {1000.0 / $picoseconds}]
}

# LIMITS
# The bracket starts at 1024 ps and is widened by doubling or halving, so
# every bisection midpoint is a whole number of picoseconds. Ten doublings
# reach 1.048576 us, the longest period tried.
set first_period 1024   ;# ps
set widen_limit 10
set shortest_period 1   ;# ps
set bisect_limit 40

# INPUTS
set netlist [setting NETLIST]
set top [setting TOP]
set liberty_files [setting LIBERTY]
set spef [setting SPEF]
set report_path [setting REPORT]
set clock_port [optional CLOCK]
set modes [optional MODES]

if {[catch {llength $liberty_files}]} {
    fail "LIBERTY is not a list of files: $liberty_files"
}
foreach path $liberty_files {
    readable Liberty $path
}
readable netlist $netlist
readable SPEF $spef

if {[catch {llength $modes} count]} {
    fail "MODES is not a Tcl list: $modes"
}
if {$count == 0} {
    set modes {{all {}}}
}
set mode_names {}
foreach mode $modes {
    if {[catch {llength $mode} length] || $length != 2} {
        fail "MODES entry '$mode' is not {name {net_or_pin value ...}}"
    }
    lassign $mode name settings
    if {![regexp {^\S+$} $name]} {
        fail "MODES entry '$mode' has no one-word name"
    }
    if {$name in $mode_names} {
        fail "MODES names mode $name twice"
    }
    lappend mode_names $name
    if {[catch {llength $settings} length] || $length % 2 != 0} {
        fail "mode $name: '$settings' is not a list of net_or_pin value pairs"
    }
    foreach {object value} $settings {
        if {$value ni {0 1}} {
            fail "mode $name: $object is set to '$value', not 0 or 1"
        }
    }
}

# DESIGN
foreach path $liberty_files {
    liberty_numbers $path
    quietly "Liberty $path" {read_liberty $path}
}

# The first Liberty file sets the units of commands, and the periods here are
# in ns whatever unit it uses.
quietly "time unit" {set_cmd_units -time ns}

quietly "netlist $netlist" {read_verilog $netlist}
quietly "link of $top" {link_design $top}
quietly "SPEF $spef" {read_spef $spef}

# ANNOTATION
# OpenRCX writes no net for a port that reaches no cell, such as the supply
# ports of a netlist written without supply connections, nor for an output
# pin left open, such as an unused QN. These are the drivers that may stay
# unannotated.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set counts [dict create]
set listed [dict create unannotated {} {partially unannotated} {}]
set kind ""
foreach line [split $annotation \n] {
    if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
        dict set counts $kind $count
    } elseif {$kind ne "" && [regexp {^ (\S+)$} $line -> driver]} {
        dict lappend listed $kind $driver
    } elseif {$kind eq "partially unannotated" && [regexp {^  \S+$} $line]} {
        continue
    } elseif {[string trim $line] ne ""} {
        fail "SPEF $spef: cannot read the annotation report line '$line'"
    }
}
foreach kind {unannotated {partially unannotated}} {
    if {![dict exists $counts $kind] || [dict get $counts $kind] != [llength [dict get $listed $kind]]} {
        fail "SPEF $spef: cannot read the annotation report '[one_line $annotation]'"
    }
}
set missing [dict get $listed {partially unannotated}]
foreach driver [dict get $listed unannotated] {
    set pin [get_pins -quiet $driver]
    if {[llength $pin] == 1} {
        # an open pin has a null net, which get_nets still lists
        if {[$pin net] ne "NULL"} {
            lappend missing $driver
        }
        continue
    }
    set net [get_nets -quiet $driver]
    if {[llength [get_ports -quiet $driver]] != 1 || [llength $net] != 1
            || [llength [get_pins -quiet -of_objects $net]] != 0} {
        lappend missing $driver
    }
}
if {[llength $missing] > 0} {
    fail "SPEF $spef leaves nets of $top without parasitics, driven by [join $missing {, }]"
}

# CASE ANALYSIS OBJECTS
# OpenSTA sets case analysis on pins and ports only, so a net stands for
# every pin and port on it.
proc case_objects {mode object} {
    global top
    set pins [get_pins -quiet $object]
    if {[llength $pins] > 0} {
        return $pins
    }
    set ports [get_ports -quiet $object]
    if {[llength $ports] > 0} {
        return $ports
    }
    set nets [get_nets -quiet $object]
    if {[llength $nets] > 0} {
        return [concat [get_pins -quiet -of_objects $nets] [get_ports -quiet -of_objects $nets]]
    }
    fail "mode $mode: no pin, port or net named $object in $top"
}

set cases [dict create]
foreach mode $modes {
    lassign $mode name settings
    set pairs {}
    foreach {object value} $settings {
        set objects [case_objects $name $object]
        if {[llength $objects] == 0} {
            fail "mode $name: net $object has no pin or port"
        }
        lappend pairs $objects $value
    }
    dict set cases $name $pairs
}

# CLOCK
if {$clock_port ne "" && [llength [get_ports -quiet $clock_port]] != 1} {
    fail "CLOCK $clock_port is not a port of $top"
}

# A clock on a port is propagated, so the routed clock wire to each flop counts.
proc set_period {picoseconds} {
    global clock_port
    set period [nanoseconds $picoseconds]
    if {$clock_port eq ""} {
        create_clock -name clk -period $period
    } else {
        create_clock -name clk -period $period [get_ports $clock_port]
        set_propagated_clock [get_clocks clk]
    }
}

quietly "clock" {
    set_period $first_period
    if {$clock_port eq ""} {
        set_input_delay 0 -clock clk [all_inputs]
        set_output_delay 0 -clock clk [all_outputs]
    }
}

proc slack {mode picoseconds} {
    set_period $picoseconds
    set value [worst_slack -max]
    if {![string is double -strict $value] || abs($value) >= 1e20} {
        fail "mode $mode: no timed path (worst slack '$value' at [nanoseconds $picoseconds] ns)"
    }
    set pulse [pulse_slack $mode]
    if {$pulse ne "" && $pulse < $value} {
        return $pulse
    }
    return $value
}

# PULSE WIDTH
# The worst minimum pulse width slack of the clock pins, or nothing where no
# cell asks for a pulse width. A pulse-triggered cell can show setup slack at
# a period whose clock phases are narrower than its own pulse width needs.
proc pulse_slack {mode} {
    sta::redirect_string_begin
    report_check_types -min_pulse_width -format slack_only -digits 4
    set text [sta::redirect_string_end]
    set slacks {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(Required|Pin|-+$)} $line]} {
            continue
        }
        if {![regexp {^\S+ \((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+)(\s+\((VIOLATED|MET)\))?$} $line -> - required actual value]
                || ![string is double -strict $value]} {
            fail "mode $mode: cannot read the pulse width line '$line'"
        }
        lappend slacks $value
    }
    if {![llength $slacks]} {
        return ""
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# MINIMUM PERIOD
# report_clock_min_period ignores paths between opposite clock edges, so the
# period is the shortest one at which neither the worst setup slack nor the
# worst pulse width slack is negative.
proc minimum_period {mode} {
    global first_period widen_limit shortest_period bisect_limit
    set upper $first_period
    set lower [expr {$first_period / 2}]

    for {set count 0} {[slack $mode $upper] < 0} {incr count} {
        if {$count == $widen_limit} {
            fail "mode $mode: slack is still negative at [nanoseconds $upper] ns after $widen_limit doublings"
        }
        set lower $upper
        set upper [expr {$upper * 2}]
    }

    while {[slack $mode $lower] >= 0} {
        if {$lower <= $shortest_period} {
            fail "mode $mode: slack is not negative even at [nanoseconds $lower] ns"
        }
        set upper $lower
        set lower [expr {$lower / 2}]
    }

    for {set count 0} {$upper - $lower > 1} {incr count} {
        if {$count == $bisect_limit} {
            fail "mode $mode: bisection left [nanoseconds $lower] to [nanoseconds $upper] ns after $bisect_limit steps"
        }
        set middle [expr {($upper + $lower) / 2}]
        if {[slack $mode $middle] >= 0} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return $upper
}

# HOLD
# Port-to-port paths hold against zero port delays, so their slack is their shortest delay; an infinite one fails.
proc hold {mode picoseconds} {
    # opposite-edge hold depends on the period
    set_period $picoseconds
    set value [worst_slack -min]
    if {![string is double -strict $value] || abs($value) >= 1e20} {
        fail "mode $mode: no hold-timed path (worst hold slack '$value' at [nanoseconds $picoseconds] ns)"
    }
    set ends [find_timing_paths -path_delay min -sort_by_slack]
    if {[llength $ends] == 0} {
        fail "mode $mode: worst hold slack $value ns but no hold path at [nanoseconds $picoseconds] ns"
    }
    set end [lindex $ends 0]
    set endpoint [get_full_name [$end pin]]
    set path_slack [sta::time_sta_ui [$end slack]]
    if {abs($path_slack - $value) > 1e-6} {
        fail "mode $mode: worst hold slack $value ns, but the worst hold path ends at $endpoint with $path_slack ns"
    }
    return [list $value $endpoint]
}

# The report of the worst path of MIN_MAX at PERIOD.
proc worst_path {mode min_max check picoseconds} {
    sta::redirect_string_begin
    report_checks -path_delay $min_max -fields {slew cap input_pins fanout} -digits 4
    set path [sta::redirect_string_end]
    if {[string match "*No paths found.*" $path] || ![string match "*slack (*" $path]} {
        fail "mode $mode: report_checks found no $check path at [nanoseconds $picoseconds] ns"
    }
    return $path
}

# MODES
set report_lines {}
set violations {}
set worst_period 0
set worst_mode ""
foreach name $mode_names {
    set pairs [dict get $cases $name]
    foreach {objects value} $pairs {
        quietly "mode $name" {set_case_analysis $value $objects}
    }

    set period [minimum_period $name]
    puts "period $name [figure $period]"

    set_period $period
    set path [worst_path $name max setup $period]
    lappend report_lines "mode $name period [figure $period]" $path

    lassign [hold $name $period] hold_slack endpoint
    set hold_figure [format "slack %.4f ns at %s" $hold_slack $endpoint]
    puts "hold $name $hold_figure"
    set hold_path [worst_path $name min hold $period]
    lappend report_lines "mode $name hold $hold_figure" $hold_path
    if {$hold_slack < 0} {
        lappend violations [format "mode %s at %s (%.4f ns)" $name $endpoint $hold_slack] $hold_path
    }

    if {$period > $worst_period} {
        set worst_period $period
        set worst_mode $name
    }
    foreach {objects value} $pairs {
        quietly "mode $name" {unset_case_analysis $objects}
    }
}

# HOLD VIOLATIONS
if {[llength $violations] > 0} {
    set names {}
    foreach {violation path} $violations {
        puts $path
        lappend names $violation
    }
    fail "hold slack is negative in [join $names {, }]"
}

# REPORT
# The report is written only when every mode meets setup and hold, so a failed
# run leaves no report behind for make to take as up to date.
lappend report_lines "worst $worst_mode [figure $worst_period]"
if {[catch {open $report_path w} report]} {
    fail "REPORT $report_path: $report"
}
puts $report [join $report_lines \n]
close $report
puts "worst $worst_mode [figure $worst_period]"
