proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

proc same {a b} {
    expr {abs($a - $b) < 0.0005}
}

# CDL PORTS AND DIRECTIONS
proc read_pininfo {path cell} {
    if {![file readable $path]} {
        fail "$cell: no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set directions {}
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
            }
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && $keyword eq "*.pininfo"} {
            foreach entry [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $entry -> name code]} {
                    fail "$cell: cannot read PININFO entry '$entry' in $path"
                }
                dict set directions $name $code
            }
        }
    }

    if {!$found} {
        fail "$cell: no subcircuit $cell in $path"
    }
    if {[llength $ports] == 0} {
        fail "$cell: subcircuit $cell has no ports in $path"
    }
    set result {}
    foreach name $ports {
        if {![dict exists $directions $name]} {
            fail "$cell: port $name has no PININFO direction in $path"
        }
        lappend result $name [dict get $directions $name]
    }
    foreach name [dict keys $directions] {
        if {$name ni $ports} {
            fail "$cell: PININFO names $name, which is not a port of $cell in $path"
        }
    }
    return $result
}

proc main {} {
    global env template

    # INPUTS
    foreach name {CELL GDS LEF} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set cell $env(CELL)
    set gds $env(GDS)
    set lef $env(LEF)
    if {[info exists env(CDL)] && $env(CDL) ne ""} {
        set cdl $env(CDL)
    } else {
        set cdl [file join [file dirname [file dirname $gds]] cdl $cell.cdl]
    }
    if {![file readable $gds]} {
        fail "$cell: no layout $gds"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root template template.tcl]
    set pins [read_pininfo $cdl $cell]

    # READ LAYOUT
    # No gds flatten: Magic flattens every cell below its element limit,
    # the top cell of a small filler included, and the top cell is then empty.
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        fail "$cell: no cell $cell in $gds"
    }
    load $cell
    select top cell
    select area
    set contents [what -list]
    select clear
    if {[llength [lindex $contents 0]] == 0} {
        fail "$cell: no layers that Magic reads in $gds"
    }
    set labels {}
    foreach label [lindex $contents 1] {
        lappend labels [lindex $label 0]
    }
    set labels [lsort -unique $labels]
    if {[llength $labels] == 0} {
        fail "$cell: no labels in $gds"
    }

    # BOUNDARY
    # Rails reach past the cell boundary, so SIZE comes from the prBoundary.
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        fail "$cell: no prBoundary in $gds"
    }
    lassign $bbox left bottom right top
    set width [expr {$right - $left}]
    set sites [expr {round($width / $template(site_width))}]
    if {![same $left 0] || ![same $bottom 0] || ![same [expr {$top - $bottom}] $template(height)]} {
        fail "$cell: boundary $bbox is not at the origin with height $template(height)"
    }
    if {$sites < 1 || ![same $width [expr {$sites * $template(site_width)}]]} {
        fail "$cell: boundary width $width is not a whole number of $template(site_width) sites"
    }

    # PORTS
    # A label becomes a port only where it lies on a Metal1 pin shape. A label
    # off the pins names an inner net for the benches, such as pulse_n, and
    # stays out of the LEF.
    set ports {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        dict set ports [port $index name] $index
    }
    foreach label $labels {
        if {[dict exists $ports $label] && ![dict exists $pins $label]} {
            fail "$cell: pin $label is not a port of $cell in $cdl"
        }
        if {[dict exists $pins $label] && ![dict exists $ports $label]} {
            fail "$cell: label $label of a port is not on a pin shape"
        }
    }
    foreach name [dict keys $pins] {
        if {![dict exists $ports $name]} {
            fail "$cell: port $name has no label in $gds"
        }
    }

    # Indices are moved clear of the old ones first, so the LEF lists pins in netlist order.
    set offset [port last]
    set index 0
    foreach {name code} $pins {
        incr index
        port [dict get $ports $name] index [expr {$offset + $index}]
    }
    set index 0
    foreach {name code} $pins {
        incr index
        port [expr {$offset + $index}] index $index

        switch -- $name {
            VDD     { set use power }
            VSS     { set use ground }
            default { set use signal }
        }
        if {$use ne "signal" && $code ne "B"} {
            fail "$cell: supply $name is not bidirectional in $cdl"
        }
        port $index class [dict get {I input O output B bidirectional} $code]
        port $index use $use
        if {$use ne "signal"} {
            port $index shape abutment
        }
    }

    # WRITE
    # Pins take their whole net, so an input also lists its GatPoly. With -pinonly,
    # Magic keeps only the pin rectangle under the label and writes the rest of a
    # pin drawn in several rectangles as OBS.
    property LEFclass CORE
    property LEFsite $template(site)
    property LEFsymmetry "X Y"
    file delete -force $lef
    lef write $lef
    if {![file exists $lef] || [file size $lef] == 0} {
        fail "$cell: Magic wrote no LEF to $lef"
    }

    # GENERATOR LINE
    set source [file normalize $gds]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    } else {
        set source [file tail $source]
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    set channel [open $lef w]
    puts -nonewline $channel "# $cell written by Magic from $source with magic/lef.tcl (make lef)\n$text"
    close $channel
}

if {[catch main message]} {
    fail $message
}
exit 0
