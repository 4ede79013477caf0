# Deliberate test bug: flips the sign of the middle entry of the setup_rising
# rise_constraint table of mfab_mmff_1 in the Liberty file named on the
# command line, editing that file in place. It is meant for a built copy,
# where the constraint test of mfab_mmff_1 must catch it.

proc fail {message} {
    puts stderr "setup_sign: $message"
    exit 1
}

# closing brace of the group opened at start
proc group_end {text start} {
    set depth 0
    set length [string length $text]
    for {set i $start} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $i
                }
            }
        }
    }
    fail "a group opened at character $start is never closed"
}

proc one_match {pattern text from to what} {
    set matches [regexp -all -inline -indices -start $from $pattern [string range $text 0 $to]]
    if {![llength $matches]} {
        fail "no $what"
    }
    if {[llength $matches] > 1} {
        fail "[llength $matches] of $what, not one"
    }
    return [lindex $matches 0]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh tests/faults/setup_sign.tcl LIBERTY"
}
set path [lindex $argv 0]
if {![file exists $path]} {
    fail "there is no Liberty file $path"
}
set channel [open $path]
set text [read $channel]
close $channel

set cell [one_match {\mcell\s*\(\s*"?mfab_mmff_1"?\s*\)\s*\{} $text 0 end "cell (mfab_mmff_1)"]
set cell_end [group_end $text [lindex $cell 1]]
set type [one_match {timing_type\s*:\s*"?setup_rising"?\s*;} $text [lindex $cell 1] $cell_end "setup_rising timings"]

# the timing group around the timing type
set open [string last "timing" $text [lindex $type 0]]
while {$open >= 0 && ![regexp {^timing\s*\(\s*\)\s*\{} [string range $text $open end]]} {
    set open [string last "timing" $text [expr {$open - 1}]]
}
if {$open < [lindex $cell 0]} {
    fail "setup_rising is in no timing group"
}
set brace [string first "\{" $text $open]
set timing_end [group_end $text $brace]
set table [one_match {rise_constraint\s*\([^)]*\)\s*\{} $text $brace $timing_end "rise_constraint in setup_rising"]
set table_end [group_end $text [lindex $table 1]]
set values [one_match {values\s*\([^)]*\)} $text [lindex $table 1] $table_end "values in setup_rising rise_constraint"]

set rows [regexp -all -inline -indices -start [lindex $values 0] {"[^"]*"} [string range $text 0 [lindex $values 1]]]
if {[llength $rows] != 3} {
    fail "setup_rising rise_constraint has [llength $rows] rows, not 3"
}
lassign [lindex $rows 1] row_start row_end
set entries [regexp -all -inline -indices -start [expr {$row_start + 1}] {[^",\s]+} [string range $text 0 $row_end-1]]
if {[llength $entries] != 3} {
    fail "the middle row of setup_rising rise_constraint has [llength $entries] entries, not 3"
}
lassign [lindex $entries 1] start end
set old [string range $text $start $end]
if {![string is double -strict $old] || $old == 0} {
    fail "the middle entry '$old' has no sign to flip"
}
set new [expr {[string index $old 0] eq "-" ? [string range $old 1 end] : "-[string trimleft $old +]"}]
set text [string replace $text $start $end $new]

set channel [open $path.partial w]
puts -nonewline $channel $text
close $channel
file rename -force $path.partial $path
puts "setup_sign: setup_rising rise_constraint \[1\]\[1\] of mfab_mmff_1 in $path flipped from $old to $new"
