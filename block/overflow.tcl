# GLOBAL ROUTE OVERFLOW
# Reads the final congestion report that `global_route -verbose` writes
# into a flow log and prints its total line. A log without the report, or
# a total line it cannot read, fails.
proc read_overflow {text} {
    set report [string first "Final congestion report:" $text]
    if {$report < 0} {
        error "no final congestion report of the global route"
    }
    foreach line [split [string range $text $report end] \n] {
        if {[regexp {^Total\s+(\d+)\s+(\d+)\s+(\S+)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$} $line -> resource demand usage horizontal vertical total]} {
            return [dict create resource $resource demand $demand usage $usage horizontal $horizontal vertical $vertical total $total]
        }
        if {[string match Total* $line]} {
            error "cannot read the congestion report's total line '$line'"
        }
    }
    error "the congestion report of the global route has no total line"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/overflow.tcl FLOW_LOG"
        exit 1
    }
    set path [lindex $argv 0]
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set figures [read_overflow $text]
    } message]} {
        puts stderr "overflow: $path: $message"
        exit 1
    }
    puts [format "flow: global route overflow %d (%d horizontal, %d vertical at most), usage %s%%, in %s" \
        [dict get $figures total] [dict get $figures horizontal] [dict get $figures vertical] \
        [dict get $figures usage] $path]
}
