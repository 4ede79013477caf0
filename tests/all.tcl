set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require tcltest 2.5

# OPTIONS
tcltest::configure -testdir [file join $root tests] {*}$argv
set selectOptions {-file -notfile -match -skip -constraints -limitconstraints}
set passedOptions {-match -skip -constraints -limitconstraints -tmpdir -debug -preservecore}

# A run that selects files, tests or constraints cannot see every known miss,
# so only a full run checks the list both ways and fails on other skips.
set fullRun 1
foreach option $selectOptions {
    if {[tcltest::configure $option] ne $tcltest::DefaultValue($option)} {
        set fullRun 0
    }
}

set childOptions [list -verbose [lsort -unique [concat {body skip error} [tcltest::configure -verbose]]]]
foreach option $passedOptions {
    if {[tcltest::configure $option] ne $tcltest::DefaultValue($option)} {
        lappend childOptions $option [tcltest::configure $option]
    }
}

# KNOWN MISSES
proc readMisses {path label} {
    set misses [dict create]
    set problems {}
    if {![file readable $path]} {
        return [list $misses [list "$label is missing"]]
    }
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> name reason]} {
            lappend problems "$label line $number: '$text' gives no reason"
            continue
        }
        if {[dict exists $misses $name]} {
            lappend problems "$label line $number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    close $channel
    return [list $misses $problems]
}

# TEST FILES
proc testFiles {} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory [tcltest::testsDirectory] *.test]] {
        set name [file tail $path]
        set wanted 0
        foreach pattern [tcltest::matchFiles] {
            if {[string match $pattern $name]} {
                set wanted 1
            }
        }
        foreach pattern [tcltest::skipFiles] {
            if {[string match $pattern $name]} {
                set wanted 0
            }
        }
        if {$wanted} {
            lappend files $path
        }
    }
    return $files
}

proc runFile {path childOptions} {
    set result [dict create totals {} misses {} skips {} status ""]
    set channel [open [list | [info nameofexecutable] $path {*}$childOptions 2>@1] r]
    set skipTable 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total passed skipped failed]} {
            dict set result totals [list $total $passed $skipped $failed]
            continue
        }
        if {[regexp {^\+\+\+\+ (.+) SKIPPED: (.*)$} $line -> name reason]} {
            if {$reason eq "knownMiss"} {
                dict lappend result misses $name
            } else {
                dict lappend result skips [list $name $reason]
            }
            continue
        }
        if {$line eq "Number of tests skipped for each constraint:"} {
            set skipTable 1
            continue
        }
        if {$skipTable && [regexp {^\t\d+\t} $line]} {
            continue
        }
        set skipTable 0
        if {$line eq ""} {
            puts ""
        } else {
            puts "    $line"
        }
    }
    if {[catch {close $channel} message]} {
        dict set result status $message
    }
    return $result
}

# RUN
set missesName [file join [file tail [tcltest::testsDirectory]] MISSES]
lassign [readMisses [file join [tcltest::testsDirectory] MISSES] $missesName] listed problems
set files [testFiles]
if {[llength $files] == 0} {
    lappend problems "no test files match [tcltest::matchFiles] in [tcltest::testsDirectory]"
}

set passedTotal 0
set failedTotal 0
set skippedTotal 0
set failedFiles {}
set missesSeen {}

foreach path $files {
    set name [file tail $path]
    puts $name
    flush stdout
    set start [clock milliseconds]
    set result [runFile $path $childOptions]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set notes {}

    set totals [dict get $result totals]
    if {$totals eq ""} {
        lassign {0 0 0 1} total passed skipped failed
        lappend notes "error: the file printed no tcltest totals, so it stopped before cleanupTests"
    } else {
        lassign $totals total passed skipped failed
    }
    if {[dict get $result status] ne ""} {
        if {$totals ne ""} {
            incr failed
        }
        lappend notes "error: [lindex [split [dict get $result status] \n] 0]"
    }

    foreach miss [dict get $result misses] {
        lappend missesSeen $miss
        if {[dict exists $listed $miss]} {
            lappend notes "known miss $miss: [dict get $listed $miss]"
        } else {
            incr failed
            lappend notes "error: $miss is skipped as a known miss but has no row in $missesName"
        }
    }

    foreach skip [dict get $result skips] {
        lassign $skip test reason
        if {$fullRun} {
            incr failed
            if {$totals ne ""} {
                incr skipped -1
            }
            lappend notes "error: $test was skipped for '$reason', and only known misses may be skipped"
        } else {
            lappend notes "skipped $test for '$reason'"
        }
    }

    puts "$name: $passed passed, $failed failed, $skipped skipped ($seconds s)"
    foreach note $notes {
        puts "    $note"
    }
    incr passedTotal $passed
    incr failedTotal $failed
    incr skippedTotal $skipped
    if {$failed > 0} {
        lappend failedFiles $name
    }
}

# LIST CHECK
if {$fullRun} {
    dict for {miss reason} $listed {
        if {$miss ni $missesSeen} {
            lappend problems "$missesName lists $miss, but no test of that name was skipped as a known miss"
        }
    }
}
foreach problem $problems {
    puts "error: $problem"
    incr failedTotal
}

# TOTALS
if {[llength $failedFiles] > 0} {
    puts "Files with failures: [join $failedFiles {, }]"
}
puts "all.tcl: $passedTotal passed, $failedTotal failed, $skippedTotal skipped"
exit [expr {$failedTotal > 0}]
