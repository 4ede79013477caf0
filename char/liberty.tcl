namespace eval liberty {}

# TREE
# A node is {group NAME ARGUMENTS CHILDREN}, {attribute NAME VALUE} or
# {complex NAME ARGUMENTS}. Values and arguments keep their quotes.
proc liberty::group {name arguments children} {
    return [list group $name $arguments $children]
}

proc liberty::attribute {name value} {
    return [list attribute $name $value]
}

proc liberty::complex {name arguments} {
    return [list complex $name $arguments]
}

proc liberty::quote {text} {
    return "\"$text\""
}

proc liberty::unquote {text} {
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        return [string range $text 1 end-1]
    }
    return $text
}

proc liberty::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::number_list {values} {
    return [quote [join [lmap value $values {number $value}] ", "]]
}

# WRITER
proc liberty::format_node {node {indent ""}} {
    lassign $node kind name
    switch -- $kind {
        attribute {
            return "$indent$name : [lindex $node 2];\n"
        }
        complex {
            set arguments [lindex $node 2]
            if {$name eq "values" && [llength $arguments] > 1} {
                set inner "$indent    "
                return "$indent$name ( \\\n$inner[join $arguments ", \\\n$inner"] \\\n$indent);\n"
            }
            return "$indent$name ([join $arguments ", "]);\n"
        }
        group {
            set text "$indent$name ([join [lindex $node 2] ", "]) \{\n"
            foreach child [lindex $node 3] {
                append text [format_node $child "$indent  "]
            }
            return "$text$indent\}\n"
        }
    }
    error "unknown Liberty node kind $kind"
}

proc liberty::write {path node {comment ""}} {
    set text ""
    if {$comment ne ""} {
        append text "/* $comment */\n"
    }
    append text [format_node $node]
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# READER
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position -indices {\S} $text found]} {
            break
        }
        set position [lindex $found 0]
        set character [string index $text $position]
        if {$character eq "\""} {
            set close [string first "\"" $text [expr {$position + 1}]]
            if {$close < 0} {
                error "a string opened at character $position is never closed"
            }
            lappend tokens [string range $text $position $close]
            set position [expr {$close + 1}]
        } elseif {[string first $character "()\{\}:;,"] >= 0} {
            lappend tokens $character
            incr position
        } else {
            regexp -start $position -indices {[^\s()\{\}:;,"]+} $text found
            lappend tokens [string range $text {*}$found]
            set position [expr {[lindex $found 1] + 1}]
        }
    }
    return $tokens
}

proc liberty::parse {text} {
    set tokens [tokens $text]
    set index 0
    set statements [parse_statements $tokens index]
    if {$index != [llength $tokens]} {
        error "unexpected '[lindex $tokens $index]' at the top level"
    }
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group"} {
        error "the file does not hold exactly one library group"
    }
    return [lindex $statements 0]
}

proc liberty::parse_statements {tokens indexName} {
    upvar 1 $indexName index
    set statements {}
    set count [llength $tokens]
    while {$index < $count && [lindex $tokens $index] ne "\}"} {
        set name [lindex $tokens $index]
        if {[string first $name "()\{\}:;,"] >= 0 || [string index $name 0] eq "\""} {
            error "expected a name, found '$name'"
        }
        incr index
        set next [lindex $tokens $index]
        if {$next eq ":"} {
            incr index
            set value [lindex $tokens $index]
            if {$value eq "" || [string first $value "()\{\}:;,"] >= 0} {
                error "attribute $name has no value"
            }
            incr index
            expect $tokens index ";" "after attribute $name"
            lappend statements [attribute $name $value]
        } elseif {$next eq "("} {
            incr index
            set arguments {}
            while {[lindex $tokens $index] ne ")"} {
                set argument [lindex $tokens $index]
                if {$index >= $count || [string first $argument "()\{\}:;"] >= 0} {
                    error "unfinished arguments of $name"
                }
                if {$argument ne ","} {
                    lappend arguments $argument
                }
                incr index
            }
            incr index
            if {[lindex $tokens $index] eq "\{"} {
                incr index
                set children [parse_statements $tokens index]
                expect $tokens index "\}" "to close group $name"
                lappend statements [group $name $arguments $children]
            } else {
                expect $tokens index ";" "after $name (...)"
                lappend statements [complex $name $arguments]
            }
        } else {
            error "expected ':' or '(' after $name, found '$next'"
        }
    }
    return $statements
}

proc liberty::expect {tokens indexName token where} {
    upvar 1 $indexName index
    if {[lindex $tokens $index] ne $token} {
        error "expected '$token' $where, found '[lindex $tokens $index]'"
    }
    incr index
}

proc liberty::read {path} {
    if {![file exists $path]} {
        error "there is no Liberty file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} tree]} {
        error "$path: $tree"
    }
    return $tree
}

# QUERIES
proc liberty::groups {node name} {
    set found {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] eq $name} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::named_group {node name argument} {
    foreach child [groups $node $name] {
        if {[unquote [lindex $child 2 0]] eq $argument} {
            return $child
        }
    }
    error "no $name ($argument) in [lindex $node 1] ([lindex $node 2 0])"
}

proc liberty::value {node name} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "attribute" && [lindex $child 1] eq $name} {
            return [unquote [lindex $child 2]]
        }
    }
    error "no $name in [lindex $node 1] ([lindex $node 2 0])"
}

proc liberty::arguments {node name} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq $name} {
            return [lmap argument [lindex $child 2] {unquote $argument}]
        }
    }
    error "no $name in [lindex $node 1] ([lindex $node 2 0])"
}

# Index and values of a table group as lists of numbers.
proc liberty::table {node} {
    set result [dict create]
    foreach key {index_1 index_2} {
        set numbers [split [join [arguments $node $key] ,] ,]
        dict set result $key [lmap number $numbers {string trim $number}]
    }
    set rows {}
    foreach row [arguments $node values] {
        lappend rows [lmap number [split $row ,] {string trim $number}]
    }
    dict set result values $rows
    foreach number [concat [dict get $result index_1] [dict get $result index_2] {*}$rows] {
        if {![string is double -strict $number]} {
            error "table [lindex $node 1] holds '$number', which is not a number"
        }
    }
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        error "table [lindex $node 1] has [llength $rows] rows for [llength [dict get $result index_1]] index_1 points"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $result index_2]]} {
            error "table [lindex $node 1] has a row of [llength $row] for [llength [dict get $result index_2]] index_2 points"
        }
    }
    return $result
}

# LIBRARY HEADER
# Thresholds come from measure.tcl. Table slews are the 20-80% times as
# measured, the kit's convention, so our cells and the kit's share one slew
# in an OpenSTA run. The driver is a straight ramp whose 20-80% time is the
# index value.
proc liberty::library {name corner vdd temp templates cells} {
    set threshold_attributes {}
    foreach edge {rise fall} {
        lappend threshold_attributes \
            [attribute input_threshold_pct_$edge $measure::delay_level] \
            [attribute output_threshold_pct_$edge $measure::delay_level] \
            [attribute slew_lower_threshold_pct_$edge $measure::slew_lower] \
            [attribute slew_upper_threshold_pct_$edge $measure::slew_upper]
    }
    set header [list \
        [attribute delay_model table_lookup] \
        [attribute time_unit [quote 1ns]] \
        [attribute voltage_unit [quote 1V]] \
        [attribute current_unit [quote 1mA]] \
        [attribute pulling_resistance_unit [quote 1kohm]] \
        [attribute leakage_power_unit [quote 1pW]] \
        [complex capacitive_load_unit {1 pf}] \
        [attribute nom_process 1] \
        [attribute nom_voltage [number $vdd]] \
        [attribute nom_temperature [number $temp]] \
        [group operating_conditions [list $corner] [list \
            [attribute process 1] \
            [attribute voltage [number $vdd]] \
            [attribute temperature [number $temp]]]] \
        [attribute default_operating_conditions $corner] \
        [complex voltage_map [list VDD [number $vdd]]] \
        [complex voltage_map {VSS 0}] \
        {*}$threshold_attributes \
        [attribute slew_derate_from_library 1] \
        [attribute default_cell_leakage_power 0] \
        [attribute default_fanout_load 1] \
        [attribute default_inout_pin_cap 0] \
        [attribute default_input_pin_cap 0] \
        [attribute default_output_pin_cap 0] \
        [attribute default_leakage_power_density 0]]
    return [group library [list $name] [concat $header $templates $cells]]
}

# Templates of a drive's grid, named after it.
proc liberty::templates {drive slews loads} {
    return [list [template lu_table_template delay_x$drive $slews $loads] \
        [template power_lut_template energy_x$drive $slews $loads]]
}

# A table template over slews and, where given, loads. OpenSTA takes a
# power table's slew only as input_transition_time and stops at
# report_power on input_net_transition, the name of a delay table's slew.
proc liberty::template {kind name slews {loads {}}} {
    set axes {lu_table_template input_net_transition power_lut_template input_transition_time}
    if {![dict exists $axes $kind]} {
        error "no slew axis for a $kind"
    }
    set variables [list [attribute variable_1 [dict get $axes $kind]]]
    set indices [list [complex index_1 [list [number_list $slews]]]]
    if {[llength $loads]} {
        lappend variables [attribute variable_2 total_output_net_capacitance]
        lappend indices [complex index_2 [list [number_list $loads]]]
    }
    return [group $kind [list $name] [concat $variables $indices]]
}
