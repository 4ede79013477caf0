package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block overflow.tcl]

proc text_of {path} {
    set channel [open [file join $::root $path]]
    set text [read $channel]
    close $channel
    return $text
}

test clean-route {a route with no overflow reads as zero} -body {
    dict get [read_overflow [text_of tests/fixtures/block/global_route.log]] total
} -result 0

test overflowing-route {a route with overflow gives its total and its worst edges} -body {
    set figures [read_overflow [text_of tests/cases/block/overflow.log]]
    list [dict get $figures total] [dict get $figures horizontal] [dict get $figures vertical] [dict get $figures usage]
} -result {12 0 3 18.06}

test no-report {a log without the congestion report fails} -body {
    read_overflow "flow: global route\nflow: global route took 0.1 s\n"
} -returnCodes error -result {no final congestion report of the global route}

test garbled-total {a total line that cannot be read fails} -body {
    read_overflow [text_of tests/cases/block/garbled_total.log]
} -returnCodes error -match glob -result {cannot read the congestion report's total line*}

test no-total {a report cut before its total line fails} -body {
    read_overflow "\[INFO GRT-0096\] Final congestion report:\nMetal2 100 6 6.00% 0 / 0 / 0\n"
} -returnCodes error -result {the congestion report of the global route has no total line}

cleanupTests
