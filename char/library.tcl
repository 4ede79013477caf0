set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder corners.tcl]
source [file join $char_folder measure.tcl]
source [file join $char_folder liberty.tcl]
source [file join $char_folder options.tcl]

proc usage {} {
    return "usage: tclsh char/library.tcl -corner CORNER -out FILE CELL.lib ..."
}

proc read_options {arguments} {
    set options [read_flags $arguments {-corner -out} {-corner -out} [usage] files]
    if {![llength [dict get $options files]]} {
        error "no cell Liberty files given; [usage]"
    }
    return $options
}

# Every cell file must carry the header that this corner's library gets, so
# units, thresholds and conditions are those its tables were measured with.
proc join_cells {corner files} {
    global corner_table
    if {![dict exists $corner_table $corner]} {
        error "no corner $corner in the corner table"
    }
    set vdd [dict get $corner_table $corner vdd]
    set temp [dict get $corner_table $corner temp]
    set header [lindex [liberty::library {} $corner $vdd $temp {} {}] 3]

    set templates [dict create]
    set cells [dict create]
    foreach file $files {
        set library [liberty::read $file]
        set others {}
        foreach child [lindex $library 3] {
            lassign $child kind name arguments
            if {$kind eq "group" && $name in {lu_table_template power_lut_template}} {
                set key [list $name {*}$arguments]
                if {[dict exists $templates $key] && [dict get $templates $key] ne $child} {
                    error "$name ($arguments) of $file differs from that of an earlier file"
                }
                dict set templates $key $child
            } elseif {$kind eq "group" && $name eq "cell"} {
                if {[dict exists $cells $arguments]} {
                    error "cell $arguments of $file was given before"
                }
                dict set cells $arguments $child
            } else {
                lappend others $child
            }
        }
        if {$others ne $header} {
            set i 0
            while {[lindex $others $i] eq [lindex $header $i]} {
                incr i
            }
            error "$file has a header unlike the $corner library's, with [describe [lindex $others $i]] where [describe [lindex $header $i]] belongs"
        }
    }
    return [liberty::library mfab_$corner $corner $vdd $temp [dict values $templates] [dict values $cells]]
}

proc describe {node} {
    if {$node eq ""} {
        return nothing
    }
    return "'[string trim [liberty::format_node $node]]'"
}

proc main {arguments} {
    set options [read_options $arguments]
    set out [dict get $options -out]
    file delete -force $out
    set files [dict get $options files]
    set library [join_cells [dict get $options -corner] $files]
    liberty::write $out $library \
        "mfab library at [dict get $options -corner], joined by char/library.tcl from [llength $files] cell files"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        if {[set i [lsearch -exact $argv -out]] >= 0} {
            file delete -force [lindex $argv $i+1] [lindex $argv $i+1].partial
        }
        puts stderr "library: $message"
        exit 1
    }
}
