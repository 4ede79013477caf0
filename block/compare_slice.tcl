# SLICE AGAINST THE KIT
# Reads the logs of our flow (build/block/NAME/flow.log) and of ORFS
# (build/kit_block/logs/ihp-sg13g2/kit_slice/VARIANT/) and prints, for each
# run, the core area, the netlist's cell area, the utilisation they give,
# the cells placed in the end without fill (ours with their taps, the
# kit's with what ORFS added), the routed wire length and the run time. A
# run whose log lacks a figure, or whose route ends with violations, fails.
source [file join [file dirname [file dirname [file normalize [info script]]]] template template.tcl]

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last routed wire length that a detailed route printed.
proc last_wire_length {text where} {
    set lengths [regexp -all -inline -line {^Total wire length = ([0-9.]+) um\.$} $text]
    if {![llength $lengths]} {
        error "$where has no routed wire length"
    }
    return [lindex $lengths end]
}

# Our flow: core, cells and the time of its steps.
proc ours {log} {
    set text [read_text $log]
    if {![regexp -line {^flow: \S+ core of (\d+) rows of (\d+) sites, ([0-9.]+) um2 of cells,} $text -> rows sites cells]} {
        error "$log has no core line"
    }
    if {![regexp -line {^flow: \S+ \((\S+)\) placed and routed} $text]} {
        error "$log does not end with a routed block"
    }
    if {![regexp -line {^flow: \S+ places ([0-9.]+) um2 of cells and taps$} $text -> placed]} {
        error "$log has no placed area"
    }
    set seconds 0.0
    foreach {line time} [regexp -all -inline -line {^flow: .* took ([0-9.]+) s$} $text] {
        set seconds [expr {$seconds + $time}]
    }
    global template
    set core [expr {$rows * $template(height) * $sites * $template(site_width)}]
    return [dict create core $core cells $cells placed $placed wire [last_wire_length $text $log] seconds $seconds]
}

# A number under a key of an ORFS metrics file.
proc metric {path key} {
    if {![regexp "\"[string map {: \\:} $key]\": (\[-0-9.e+\]+)\\s*\[,\}\]" [read_text $path] -> value]} {
        error "$path has no $key"
    }
    return $value
}

# ORFS: core and cells from the floorplan, wire from the route, and the
# elapsed time of every stage's log.
proc kit {folder} {
    set floorplan [read_text [file join $folder 2_1_floorplan.log]]
    if {![regexp -line {Core area:\s+([0-9.]+) um\^2} $floorplan -> core]} {
        error "[file join $folder 2_1_floorplan.log] has no core area"
    }
    if {![regexp -line {Total instances area:\s+([0-9.]+) um\^2} $floorplan -> cells]} {
        error "[file join $folder 2_1_floorplan.log] has no instance area"
    }
    set route [file join $folder 5_2_route.log]
    set violations [metric [file join $folder 5_2_route.json] detailedroute__route__drc_errors]
    if {$violations != 0} {
        error "the route in $folder ends with $violations violations"
    }
    set placed [metric [file join $folder 6_report.json] finish__design__instance__area__stdcell]
    set seconds 0.0
    foreach path [lsort [glob -nocomplain -directory $folder *.log]] {
        foreach {line minutes secs} [regexp -all -inline -line {^Elapsed time: (?:\d+:)?(\d+):([0-9.]+)\[h:\]min:sec\.} [read_text $path]] {
            set seconds [expr {$seconds + 60 * $minutes + $secs}]
        }
    }
    return [dict create core $core cells $cells placed $placed wire [last_wire_length [read_text $route] $route] \
        seconds $seconds]
}

proc row {flow setting figures} {
    format "| %s | %s | %.1f | %.1f | %.3f | %.1f | %d | %.0f |" $flow $setting [dict get $figures core] \
        [dict get $figures cells] [expr {[dict get $figures cells] / [dict get $figures core]}] \
        [dict get $figures placed] [dict get $figures wire] [dict get $figures seconds]
}

# Arguments: ours NAME SETTING ... kit VARIANT SETTING ...
proc compare_main {arguments} {
    set lines [list "| flow | utilisation set | core area (um2) | netlist cell area (um2) | cells over core | placed cells without fill (um2) | routed wire (um) | run time (s) |" \
        "|---|---|---|---|---|---|---|---|"]
    if {![llength $arguments] || [llength $arguments] % 3} {
        error "usage: tclsh block/compare_slice.tcl {ours NAME SETTING | kit VARIANT SETTING} ..."
    }
    foreach {flow run setting} $arguments {
        switch -- $flow {
            ours {lappend lines [row "block/flow.tcl, $run" $setting [ours [file join build block $run flow.log]]]}
            kit {lappend lines [row "ORFS, $run" $setting [kit [file join build kit_block logs ihp-sg13g2 kit_slice $run]]]}
            default {error "a run is ours or kit, not '$flow'"}
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [compare_main $argv]} message]} {
        puts stderr "compare_slice: $message"
        exit 1
    }
}
