# Deliberate test bug: flips the sign of the middle entry of one setup
# rise_constraint table in the Liberty file named on the command line,
# editing that file in place, or of every entry of it when the last word is
# "all". The table is setup_rising of mfab_mmff_1 unless a cell and a timing
# type are named. It is meant for a copy, where the constraint test of
# mfab_mmff_1 or signoff's arcs check must catch it.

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

if {[llength $argv] ni {1 3 4} || ([llength $argv] == 4 && [lindex $argv 3] ne "all")} {
    fail "usage: tclsh tests/faults/setup_sign.tcl LIBERTY ?CELL TIMING_TYPE ?all??"
}
lassign [concat $argv [lrange {"" mfab_mmff_1 setup_rising middle} [llength $argv] end]] path cell_name timing_type which
if {![file exists $path]} {
    fail "there is no Liberty file $path"
}
set channel [open $path]
set text [read $channel]
close $channel

set cell [one_match "\\mcell\\s*\\(\\s*\"?$cell_name\"?\\s*\\)\\s*\\{" $text 0 end "cell ($cell_name)"]
set cell_end [group_end $text [lindex $cell 1]]
set type [one_match "timing_type\\s*:\\s*\"?$timing_type\"?\\s*;" $text [lindex $cell 1] $cell_end "$timing_type timings"]

# the timing group around the timing type
set open [string last "timing" $text [lindex $type 0]]
while {$open >= 0 && ![regexp {^timing\s*\(\s*\)\s*\{} [string range $text $open end]]} {
    set open [string last "timing" $text [expr {$open - 1}]]
}
if {$open < [lindex $cell 0]} {
    fail "$timing_type is in no timing group"
}
set brace [string first "\{" $text $open]
set timing_end [group_end $text $brace]
set table [one_match {rise_constraint\s*\([^)]*\)\s*\{} $text $brace $timing_end "rise_constraint in $timing_type"]
set table_end [group_end $text [lindex $table 1]]
set values [one_match {values\s*\([^)]*\)} $text [lindex $table 1] $table_end "values in $timing_type rise_constraint"]

set rows [regexp -all -inline -indices -start [lindex $values 0] {"[^"]*"} [string range $text 0 [lindex $values 1]]]
if {[llength $rows] != 3} {
    fail "$timing_type rise_constraint has [llength $rows] rows, not 3"
}
# entries as {row column start end}, each row checked for three
set places {}
foreach row {0 1 2} {
    lassign [lindex $rows $row] row_start row_end
    set entries [regexp -all -inline -indices -start [expr {$row_start + 1}] {[^",\s]+} [string range $text 0 $row_end-1]]
    if {[llength $entries] != 3} {
        fail "row $row of $timing_type rise_constraint has [llength $entries] entries, not 3"
    }
    foreach column {0 1 2} {
        if {$which eq "all" || ($row == 1 && $column == 1)} {
            lappend places [list $row $column {*}[lindex $entries $column]]
        }
    }
}
# replaced from the end, so the earlier places keep their offsets
set changes {}
foreach place [lreverse $places] {
    lassign $place row column start end
    set old [string range $text $start $end]
    if {![string is double -strict $old] || $old == 0} {
        fail "the entry \[$row\]\[$column\] '$old' has no sign to flip"
    }
    set new [expr {[string index $old 0] eq "-" ? [string range $old 1 end] : "-[string trimleft $old +]"}]
    set text [string replace $text $start $end $new]
    set changes [linsert $changes 0 "\[$row\]\[$column\] from $old to $new"]
}

set channel [open $path.partial w]
puts -nonewline $channel $text
close $channel
file rename -force $path.partial $path
puts "setup_sign: $timing_type rise_constraint of $cell_name in $path flipped [join $changes {, }]"
