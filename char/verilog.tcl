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
    foreach pin [liberty::groups $cell_group pin] {
        set name [liberty::unquote [lindex $pin 2 0]]
        set direction [liberty::value $pin direction]
        if {$direction ni {input output}} {
            error "pin $name of $cell is $direction, and only inputs and outputs are modelled"
        }
        lappend ports $name
        lappend declarations "  $direction $name;"
        if {$direction eq "output"} {
            lappend assignments "  assign $name = [logic::verilog [liberty::value $pin function]];"
            foreach timing [liberty::groups $pin timing] {
                set related [liberty::value $timing related_pin]
                set rise [middle_entry [lindex [liberty::groups $timing cell_rise] 0]]
                set fall [middle_entry [lindex [liberty::groups $timing cell_fall] 0]]
                lappend paths "    ($related => $name) = ([dict get $rise value], [dict get $fall value]);"
                foreach entry [list $rise $fall] {
                    lappend points "slew [dict get $entry slew] ns and load [dict get $entry load] $load_unit"
                }
            }
        }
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
            "  // middle entries of cell_rise and cell_fall, at [lindex $points 0]" \
            "  specify" {*}$paths "  endspecify"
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
