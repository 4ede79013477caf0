set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder measure.tcl]
source [file join $char_folder liberty.tcl]
source [file join $char_folder options.tcl]
source [file join $char_folder logic.tcl]

proc usage {} {
    return "usage: tclsh char/verilog.tcl -liberty FILE -cell CELL -out FILE"
}

proc read_options {arguments} {
    read_flags $arguments {-liberty -cell -out} {-liberty -cell -out} [usage]
}

# Entry of a delay table at the middle of both indices.
proc middle_entry {table_group} {
    set table [liberty::table $table_group]
    set i [expr {([llength [dict get $table index_1]] - 1) / 2}]
    set j [expr {([llength [dict get $table index_2]] - 1) / 2}]
    return [dict create value [lindex [dict get $table values] $i $j] \
        slew [lindex [dict get $table index_1] $i] load [lindex [dict get $table index_2] $j]]
}

# STATETABLE
# A statetable whose rows either take D on an edge of one clock input,
# gated by levels of other inputs, or hold. Returns {edge {pin level ...}}
# for every capturing edge, and refuses any other form of table.
proc capture_edges {cell_group} {
    set tables [liberty::groups $cell_group statetable]
    if {[llength $tables] != 1} {
        error "a sequential cell needs one statetable"
    }
    set table [lindex $tables 0]
    set inputs [split [liberty::unquote [lindex $table 2 0]]]
    set rows [split [liberty::unquote [liberty::value $table table]] ,]
    set captures [dict create]
    foreach row $rows {
        if {![regexp {^\s*(.+?)\s*:\s*-\s*:\s*([LHN])\s*$} $row -> levels next]} {
            error "cannot read the statetable row '$row'"
        }
        set levels [regexp -all -inline {\S+} $levels]
        if {[llength $levels] != [llength $inputs]} {
            error "the statetable row '$row' does not give every input"
        }
        set edge ""
        set data ""
        set condition {}
        foreach input $inputs level $levels {
            switch -- $level {
                R - F { set edge [list $input $level] }
                L - H { lappend condition $input $level }
                - {}
                default { error "the statetable row '$row' has the level $level" }
            }
        }
        if {$next eq "N"} {
            continue
        }
        if {$edge eq ""} {
            error "the statetable row '$row' sets the state without a clock edge"
        }
        # the row's data input is the first whose level equals the next state
        set gate {}
        set found ""
        foreach {input level} $condition {
            if {$level eq $next && $found eq ""} {
                set found $input
            } else {
                lappend gate $input $level
            }
        }
        dict set captures $edge [dict create data $found gate $gate]
    }
    if {![dict size $captures]} {
        error "the statetable never captures"
    }
    return $captures
}

proc gate_expression {gate} {
    set terms {}
    foreach {input level} $gate {
        lappend terms [expr {$level eq "L" ? "!$input" : $input}]
    }
    return [join $terms " && "]
}

# An output whose internal node the statetable sets: one always block per
# capturing edge, gated as its rows say.
proc sequential_output {cell_group pin name} {
    set node [liberty::unquote [liberty::value $pin internal_node]]
    set lines [list "  reg $node;"]
    dict for {edge capture} [capture_edges $cell_group] {
        lassign $edge clock level
        set sense [expr {$level eq "R" ? "posedge" : "negedge"}]
        set gate [gate_expression [dict get $capture gate]]
        set statement "$node <= [dict get $capture data];"
        if {$gate ne ""} {
            set statement "if ($gate) $statement"
        }
        lappend lines "  always @($sense $clock) $statement"
    }
    lappend lines "  assign $name = $node;"
    return $lines
}

# Edge-sensitive paths of a sequential output, each under its when.
proc sequential_paths {cell_group pin name} {
    set data [lsort -unique [lmap capture [dict values [capture_edges $cell_group]] {dict get $capture data}]]
    if {[llength $data] != 1} {
        error "the statetable captures from [join $data { and }], and a path needs one data input"
    }
    set paths {}
    set points {}
    foreach timing [liberty::groups $pin timing] {
        set related [liberty::unquote [liberty::value $timing related_pin]]
        set sense [dict get {rising_edge posedge falling_edge negedge} [liberty::value $timing timing_type]]
        set when [liberty::unquote [liberty::value $timing when]]
        set rise [middle_entry [lindex [liberty::groups $timing cell_rise] 0]]
        set fall [middle_entry [lindex [liberty::groups $timing cell_fall] 0]]
        lappend paths "    if ($when) ($sense $related => ($name : $data)) = ([dict get $rise value], [dict get $fall value]);"
        foreach entry [list $rise $fall] {
            lappend points "slew [dict get $entry slew] ns and load [dict get $entry load] pF"
        }
    }
    return [list $paths $points]
}

# LATCH
# A latch group's state, written while its enable is high.
proc latch_model {cell_group} {
    set groups [liberty::groups $cell_group latch]
    if {[llength $groups] != 1} {
        error "a latch needs one latch group"
    }
    set group [lindex $groups 0]
    lassign [lmap name [lindex $group 2] {liberty::unquote $name}] node inverted
    set enable [liberty::value $group enable]
    set data [liberty::value $group data_in]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $enable] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $data]} {
        error "the latch's enable '$enable' and data_in '$data' must be single pins"
    }
    return [dict create node $node inverted $inverted enable $enable data $data]
}

proc latch_state {latch} {
    dict with latch {
        set lines [list "  reg $node;" "  always @($enable or $data) if ($enable) $node = $data;"]
        if {$inverted ne ""} {
            lappend lines "  wire $inverted = ~$node;"
        }
    }
    return $lines
}

# Paths of a combinational output or a latch's: level paths from each
# related pin, and edge paths from the enable that carry the data pin.
proc output_paths {pin name latch} {
    set paths {}
    set points {}
    foreach timing [liberty::groups $pin timing] {
        set related [liberty::value $timing related_pin]
        set rise [middle_entry [lindex [liberty::groups $timing cell_rise] 0]]
        set fall [middle_entry [lindex [liberty::groups $timing cell_fall] 0]]
        set type combinational
        catch {set type [liberty::value $timing timing_type]}
        switch -- $type {
            combinational {
                set path "($related => $name)"
            }
            rising_edge - falling_edge {
                if {$latch eq "" || $related ne [dict get $latch enable]} {
                    error "$name has a $type arc from $related, which enables no latch"
                }
                set edge [dict get {rising_edge posedge falling_edge negedge} $type]
                set path "($edge $related => ($name : [dict get $latch data]))"
            }
            default {
                error "$name has a timing arc of type $type"
            }
        }
        lappend paths "    $path = ([dict get $rise value], [dict get $fall value]);"
        foreach entry [list $rise $fall] {
            lappend points [list [dict get $entry slew] [dict get $entry load]]
        }
    }
    return [list $paths $points]
}

# $width of each min_pulse_width group, on the edge that starts the pulse.
proc width_checks {pin name} {
    set checks {}
    foreach timing [liberty::groups $pin timing] {
        if {[liberty::value $timing timing_type] ne "min_pulse_width"} {
            continue
        }
        foreach {direction edge} {rise posedge fall negedge} {
            set groups [liberty::groups $timing ${direction}_constraint]
            if {[llength $groups]} {
                set values [liberty::arguments [lindex $groups 0] values]
                if {[llength $values] != 1 || [llength [split [lindex $values 0] ,]] != 1} {
                    error "the $direction pulse width of $name is not one number"
                }
                set width [string trim [lindex $values 0]]
                lappend checks "    \$width($edge $name, $width);"
            }
        }
    }
    return $checks
}

# $setuphold from a pin's setup and hold groups, paired by related pin,
# edge and when. The condition goes through &&& on the clock edge.
proc setup_hold_checks {pin name} {
    set pairs [dict create]
    foreach timing [liberty::groups $pin timing] {
        set type [liberty::value $timing timing_type]
        if {![regexp {^(setup|hold)_(rising|falling)$} $type -> kind edge]} {
            continue
        }
        set related [liberty::unquote [liberty::value $timing related_pin]]
        set when ""
        catch {set when [liberty::unquote [liberty::value $timing when]]}
        foreach direction {rise fall} {
            set table [liberty::table [lindex [liberty::groups $timing ${direction}_constraint] 0]]
            set values [dict get $table values]
            set middle [lindex $values [expr {([llength $values] - 1) / 2}] [expr {([llength [lindex $values 0]] - 1) / 2}]]
            dict set pairs [list $related $edge $when $direction] $kind $middle
        }
    }
    set checks {}
    dict for {key values} $pairs {
        lassign $key related edge when direction
        foreach kind {setup hold} {
            if {![dict exists $values $kind]} {
                error "$name has a [lindex {setup hold} [expr {$kind eq "setup"}]] check without its $kind at $edge $related"
            }
        }
        set clock "[expr {$edge eq "rising" ? "posedge" : "negedge"}] $related"
        set data "[expr {$direction eq "rise" ? "posedge" : "negedge"}] $name"
        if {$when ne ""} {
            append clock " &&& [string map {! ~} $when]"
        }
        lappend checks "    \$setuphold($clock, $data, [dict get $values setup], [dict get $values hold]);"
    }
    return $checks
}

proc cell_model {library_path cell} {
    set library [liberty::read $library_path]
    if {[liberty::value $library time_unit] ne "1ns"} {
        error "$library_path gives times in [liberty::value $library time_unit], not 1ns"
    }
    lassign [liberty::arguments $library capacitive_load_unit] scale unit
    set load_unit [string map {pf pF ff fF} [expr {$scale == 1 ? $unit : "x $scale $unit"}]]
    set cell_group [liberty::named_group $library cell $cell]

    set ports {}
    set declarations {}
    set assignments {}
    set paths {}
    set points {}
    set latch ""
    if {[llength [liberty::groups $cell_group latch]]} {
        set latch [latch_model $cell_group]
        lappend assignments {*}[latch_state $latch]
    }
    foreach pin [liberty::groups $cell_group pin] {
        set name [liberty::unquote [lindex $pin 2 0]]
        set direction [liberty::value $pin direction]
        if {$direction ni {input output}} {
            error "pin $name of $cell is $direction, and only inputs and outputs are modelled"
        }
        lappend ports $name
        lappend declarations "  $direction $name;"
        if {$direction eq "output" && [liberty::groups $cell_group statetable] ne ""} {
            lappend assignments {*}[sequential_output $cell_group $pin $name]
            lassign [sequential_paths $cell_group $pin $name] pin_paths pin_points
            lappend paths {*}$pin_paths
            lappend points {*}$pin_points
        } elseif {$direction eq "output"} {
            lappend assignments "  assign $name = [logic::verilog [liberty::value $pin function]];"
            lassign [output_paths $pin $name $latch] pin_paths pin_points
            lappend paths {*}$pin_paths
            foreach point $pin_points {
                lappend points "slew [lindex $point 0] ns and load [lindex $point 1] $load_unit"
            }
        }
    }

    # timing checks of inputs
    set checks {}
    foreach pin [liberty::groups $cell_group pin] {
        set name [liberty::unquote [lindex $pin 2 0]]
        lappend checks {*}[setup_hold_checks $pin $name] {*}[width_checks $pin $name]
    }

    if {![llength $ports]} {
        foreach pg_pin [liberty::groups $cell_group pg_pin] {
            set name [liberty::unquote [lindex $pg_pin 2 0]]
            lappend ports $name
            lappend declarations "  inout $name;"
        }
        if {![llength $ports]} {
            error "$cell has neither pins nor supply pins"
        }
    }

    set lines [list "module $cell ([join $ports ", "]);" {*}$declarations]
    if {[llength $assignments]} {
        lappend lines "" {*}$assignments
    }
    if {[llength $paths]} {
        set points [lsort -unique $points]
        if {[llength $points] > 1} {
            error "the delays of $cell sit at different table points: [join $points "; "]"
        }
        lappend lines "" \
            "  // middle entries of cell_rise and cell_fall, at [lindex $points 0]"
        if {[llength $checks]} {
            lappend lines "  // and of the 3 by 3 setup and hold tables"
        }
        lappend lines "  specify" {*}$paths {*}$checks "  endspecify"
    }
    lappend lines "endmodule"
    return $lines
}

proc main {arguments} {
    set options [read_options $arguments]
    set out [dict get $options -out]
    file delete -force $out
    set cell [dict get $options -cell]
    set lines [cell_model [dict get $options -liberty] $cell]
    set text "// Model of $cell, written by char/verilog.tcl from [dict get $options -liberty].\n"
    append text "`timescale 1ns / 1ps\n`celldefine\n[join $lines \n]\n`endcelldefine\n"
    set channel [open $out.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.partial $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        if {[set i [lsearch -exact $argv -out]] >= 0} {
            file delete -force [lindex $argv $i+1] [lindex $argv $i+1].partial
        }
        puts stderr "verilog: $message"
        exit 1
    }
}
