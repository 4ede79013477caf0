set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder measure.tcl]
source [file join $char_folder liberty.tcl]
source [file join $char_folder options.tcl]

# BOUNDS
# A number may move by its share of the reference value or by the absolute
# bound, whichever is larger. Only times have an absolute bound, in ns.
set bounds {
    delay {relative 0.01 absolute 0.001}
    slew {relative 0.01 absolute 0.001}
    constraint {relative 0.01 absolute 0.001}
    energy {relative 0.02 absolute 0}
    capacitance {relative 0.02 absolute 0}
    leakage {relative 0.02 absolute 0}
}

proc usage {} {
    return "usage: tclsh char/compare_liberty.tcl -reference OLD.lib -new NEW.lib ?-report FILE?"
}

# ENTRIES
proc field {node name} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "attribute" && [lindex $child 1] eq $name} {
            return [liberty::unquote [lindex $child 2]]
        }
    }
    return ""
}

# Cells and pins go by their names. Timing, internal_power and
# leakage_power groups have no name, so they go by the attributes that tell
# them apart.
proc label {node} {
    lassign $node kind name arguments
    set arguments [lmap argument $arguments {liberty::unquote $argument}]
    switch -- $name {
        cell - pin {return [join $arguments]}
        timing {set keys {related_pin timing_type when}}
        internal_power {set keys {related_pin when}}
        leakage_power {set keys {when}}
        default {return "$name\([join $arguments {, }])"}
    }
    set words {}
    foreach key $keys {
        if {[set value [field $node $key]] ne ""} {
            lappend words $value
        }
    }
    return "$name\([join $words])"
}

proc table_kind {table parent} {
    set type [field $parent timing_type]
    switch -- [lindex $parent 1],$table {
        timing,cell_rise - timing,cell_fall {return delay}
        timing,rise_transition - timing,fall_transition {return slew}
        internal_power,rise_power - internal_power,fall_power {return energy}
        timing,rise_constraint - timing,fall_constraint {
            if {[string match setup_* $type] || [string match hold_* $type] || $type eq "min_pulse_width"} {
                return constraint
            }
        }
    }
    return text
}

proc attribute_kind {name parent} {
    switch -- [lindex $parent 1],$name {
        pin,capacitance - pin,rise_capacitance - pin,fall_capacitance - pin,max_capacitance {return capacitance}
        cell,cell_leakage_power - leakage_power,value {return leakage}
    }
    return text
}

proc is_table {node} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq "values"} {
            return 1
        }
    }
    return 0
}

# Each entry is kept under its path as {kind value indexed}. Numbers are kept
# as rows, one row for a single attribute, and every group is an entry of
# its own so that an empty one is matched too.
proc collect {node parent path file entriesName} {
    upvar 1 $entriesName entries
    set counts [dict create]
    foreach child [lindex $node 3] {
        lassign $child kind name arguments
        if {$kind eq "group"} {
            set table [is_table $child]
            set key [list {*}$path [expr {$table ? $name : [label $child]}]]
            if {[dict exists $entries $key]} {
                error "$file holds [join $key] twice"
            }
            dict set entries $key [list text {{group}} 0]
            if {$table} {
                dict set entries [list {*}$key template] [list text [list [list [join $arguments {, }]]] 0]
            }
            collect $child $node $key $file entries
            continue
        }

        dict incr counts $name
        set key [list {*}$path $name]
        if {[dict get $counts $name] > 1} {
            set key [list {*}$path $name#[dict get $counts $name]]
        }
        if {$kind eq "attribute"} {
            set entry [list [attribute_kind $name $node] [list [list [liberty::unquote $arguments]]] 0]
        } elseif {$name eq "values"} {
            set rows [lmap row $arguments {lmap number [split [liberty::unquote $row] ,] {string trim $number}}]
            set entry [list [table_kind [lindex $node 1] $parent] $rows 1]
        } else {
            set entry [list text [list [list [join $arguments {, }]]] 0]
        }
        if {[lindex $entry 0] ne "text"} {
            foreach number [concat {*}[lindex $entry 1]] {
                if {![measure::is_number $number]} {
                    error "$file gives [join $key] '$number', which is not a number"
                }
            }
        }
        dict set entries $key $entry
    }
}

proc read_entries {file} {
    set library [liberty::read $file]
    set unit [field $library time_unit]
    if {$unit ne "1ns"} {
        error "$file has time_unit '$unit', and only 1ns is read"
    }
    set entries [dict create library [list text [list [list [join [lindex $library 2] {, }]]] 0]]
    collect $library {} {} $file entries
    return $entries
}

# STRUCTURE
# An entry whose group is missing as a whole is not listed again.
proc missing {from to side} {
    set problems {}
    dict for {key entry} $from {
        if {[dict exists $to $key]} {
            continue
        }
        set inside 0
        for {set i 1} {$i < [llength $key]} {incr i} {
            if {![dict exists $to [lrange $key 0 $i-1]]} {
                set inside 1
            }
        }
        if {!$inside} {
            lappend problems "$side [join $key]"
        }
    }
    return $problems
}

proc shape {entry} {
    return [list [lindex $entry 0] [lmap row [lindex $entry 1] {llength $row}]]
}

proc check_structure {old new} {
    set problems [concat [missing $old $new "the new library lacks"] [missing $new $old "the new library adds"]]
    dict for {key entry} $old {
        if {[dict exists $new $key] && [shape $entry] ne [shape [dict get $new $key]]} {
            lappend problems "[join $key] is another table, [shape $entry] in the reference and [shape [dict get $new $key]] in the new library"
        }
    }
    if {[llength $problems]} {
        error "structural differences: [llength $problems]\n  [join $problems "\n  "]"
    }
}

# NUMBERS
proc count {tallyName kind what} {
    upvar 1 $tallyName tally
    dict set tally $kind $what [expr {[dict get $tally $kind $what] + 1}]
}

proc tally_number {tallyName kind name old new} {
    upvar 1 $tallyName tally
    global bounds
    set difference [expr {abs($new - $old)}]
    set bound [expr {max([dict get $bounds $kind relative] * abs($old), [dict get $bounds $kind absolute])}]
    set relative [expr {$difference == 0 ? 0.0 : ($old == 0 ? Inf : $difference / abs($old))}]
    set line [format "%s old %s new %s difference %.4g bound %.4g" $name $old $new $difference $bound]

    count tally $kind compared
    if {$difference > $bound} {
        count tally $kind past
        dict lappend tally lines $line
    }
    if {![dict exists $tally $kind worst] || $relative > [dict get $tally $kind worst]} {
        dict set tally $kind worst $relative
        dict set tally $kind at $line
    }
}

proc row_text {rows} {
    return [join [lmap row $rows {join $row ", "}] "; "]
}

proc compare {reference new} {
    global bounds
    set old_entries [read_entries $reference]
    set new_entries [read_entries $new]
    check_structure $old_entries $new_entries

    set tally [dict create lines {}]
    foreach kind [concat [dict keys $bounds] text] {
        dict set tally $kind [dict create compared 0 past 0]
    }
    dict for {key entry} $old_entries {
        lassign $entry kind old_rows indexed
        set new_rows [lindex [dict get $new_entries $key] 1]
        if {$kind eq "text"} {
            count tally text compared
            if {$old_rows ne $new_rows} {
                count tally text past
                dict lappend tally lines "[join $key] old '[row_text $old_rows]' new '[row_text $new_rows]', not equal"
            }
            continue
        }
        for {set i 0} {$i < [llength $old_rows]} {incr i} {
            for {set j 0} {$j < [llength [lindex $old_rows $i]]} {incr j} {
                set name [join $key]
                if {$indexed} {
                    set name "[join [lrange $key 0 end-1]] \[[expr {$i + 1}],[expr {$j + 1}]\]"
                }
                tally_number tally $kind $name [lindex $old_rows $i $j] [lindex $new_rows $i $j]
            }
        }
    }

    foreach kind [dict keys $bounds] {
        if {[dict get $tally $kind compared] == 0} {
            error "$reference holds no $kind entries to compare"
        }
    }
    return $tally
}

# REPORT
proc report_lines {tally} {
    global bounds
    set lines [dict get $tally lines]
    set compared 0
    set past 0
    foreach kind [concat [dict keys $bounds] text] {
        set counts [dict get $tally $kind]
        set line [format "%s: %d compared, %d past their bound" $kind [dict get $counts compared] [dict get $counts past]]
        if {[dict exists $counts worst]} {
            append line [format ", largest relative difference %.3g%% at %s" \
                [expr {100 * [dict get $counts worst]}] [dict get $counts at]]
        }
        lappend lines $line
        incr compared [dict get $counts compared]
        incr past [dict get $counts past]
    }
    lappend lines "compare_liberty: $compared entries compared, $past past their bound"
    return [list $past $lines]
}

proc compare_main {arguments} {
    set options [read_flags $arguments {-reference -new -report} {-reference -new} [usage]]
    set report ""
    if {[dict exists $options -report]} {
        set report [dict get $options -report]
        file delete -force $report
    }

    lassign [report_lines [compare [dict get $options -reference] [dict get $options -new]]] past lines
    set text [join $lines \n]
    puts $text
    if {$report ne ""} {
        set channel [open $report.tmp w]
        puts $channel $text
        close $channel
        file rename -force $report.tmp $report
    }
    return $past
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare_main $argv} past]} {
        puts stderr "compare_liberty: $past"
        exit 1
    }
    exit [expr {$past > 0}]
}
