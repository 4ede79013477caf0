# INPUTS
# CORNER, OUR_LIBERTY and KIT_LIBERTY list one entry a corner, in the same
# order. SLEW is 20% to 80% in ns, LOAD in pF.
proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $::env($name)]
}

proc positive_setting {name} {
    set value [setting $name]
    if {![string is double -strict $value] || !($value > 0)} {
        error "$name is '$value', not a positive number"
    }
    return $value
}

set corners [setting CORNER]
set our_libraries [setting OUR_LIBERTY]
set kit_libraries [setting KIT_LIBERTY]
set out [setting OUT]
set slew [positive_setting SLEW]
set load [positive_setting LOAD]
if {[llength $our_libraries] != [llength $corners] || [llength $kit_libraries] != [llength $corners]} {
    error "CORNER, OUR_LIBERTY and KIT_LIBERTY must give one entry a corner"
}
if {[llength [lsort -unique $corners]] != [llength $corners]} {
    error "CORNER lists a corner twice: $corners"
}

# CELLS
# Each instance with its cell, the library it comes from, its pins, the CLK
# edges it captures on and its mode pins. A cell with mode pins is timed on
# one edge at a time.
set instances {
    ours {cell mfab_mmff_1 library our pins {D CLK MA MB} captures {rise fall} mode_pins {MA MB}}
    kit {cell sg13g2_dfrbp_1 library kit pins {D CLK} captures {rise} mode_pins {}}
}
# MA and MB are active low.
set modes {
    rise {MA 0 MB 1}
    fall {MA 1 MB 0}
}
set capacitance_pins {D CLK MA MB}

set netlist {
module compare (D, CLK, MA, MB, RESET_B, Q_OURS, Q_KIT);
  input D, CLK, MA, MB, RESET_B;
  output Q_OURS, Q_KIT;
  mfab_mmff_1 ours (.D(D), .CLK(CLK), .MA(MA), .MB(MB), .Q(Q_OURS));
  sg13g2_dfrbp_1 kit (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q_KIT), .Q_N());
endmodule
}

# CHECKS
proc same_value {what value expected} {
    if {![string is double -strict $value] || abs($value - $expected) > 1e-6 * abs($expected)} {
        error "$what is '$value', not $expected"
    }
}

proc library_read_from {file} {
    set path [file normalize $file]
    foreach library [get_libs *] {
        if {[file normalize [get_property $library filename]] eq $path} {
            return $library
        }
    }
    error "no library was read from $file"
}

proc liberty_cell {file name} {
    set cell [[library_read_from $file] find_liberty_cell $name]
    if {$cell eq "NULL"} {
        error "$file has no cell $name"
    }
    return $cell
}

# LIBRARIES
# The first corner's libraries link the netlist; every other corner takes the
# cells of the same names from its own two.
define_corners {*}$corners
set libraries [dict create]
foreach corner $corners our $our_libraries kit $kit_libraries {
    dict set libraries $corner [dict create our $our kit $kit]
    read_liberty -corner $corner $our
    read_liberty -corner $corner $kit
}

# NETLIST
set channel [file tempfile netlist_file compare.v]
puts $channel $netlist
close $channel
try {
    read_verilog $netlist_file
} finally {
    file delete $netlist_file
}
link_design compare

foreach {instance spec} $instances {
    set file [dict get $libraries [lindex $corners 0] [dict get $spec library]]
    set cell [[get_cells $instance] liberty_cell]
    if {$cell eq "NULL"} {
        error "$instance is not linked to a library cell"
    }
    set linked [get_property $cell filename]
    if {[file normalize $linked] ne [file normalize $file]} {
        error "$instance is linked to $linked, not $file"
    }
}

# UNITS
# SLEW and LOAD are read in the units of the first library.
same_value "the time unit" [sta::time_ui_sta 1] 1e-9
same_value "the capacitance unit" [sta::capacitance_ui_sta 1] 1e-12

# CONSTRAINTS
set_input_transition $slew [all_inputs]
set_load $load [get_ports {Q_OURS Q_KIT}]
set_case_analysis 1 [get_ports RESET_B]
sta::find_delays

# Every D and CLK pin has SLEW itself and every Q net LOAD alone: the kit's
# library names a default wire load, which must not be in use.
foreach instance [dict keys $instances] {
    foreach pin {D CLK} {
        set vertex [lindex [[get_pins $instance/$pin] vertices] 0]
        foreach transition {rise fall} {
            foreach min_max {min max} {
                same_value "the $transition slew ($min_max) at $instance/$pin" \
                    [$vertex slew $transition $min_max] [sta::time_ui_sta $slew]
            }
        }
    }
}
foreach corner $corners {
    foreach net {Q_OURS Q_KIT} {
        same_value "the capacitance of $net at $corner" \
            [[get_nets $net] capacitance [sta::find_scene $corner] max] [sta::capacitance_ui_sta $load]
    }
}

# ARCS
# Edges of CLK that have enabled arcs to Q or D.
proc enabled_clock_edges {instance} {
    set clock_edges {}
    foreach pin {Q D} {
        foreach edge [get_timing_edges -from [get_pins $instance/CLK] -to [get_pins $instance/$pin]] {
            if {[$edge is_disabled_constant]} {
                continue
            }
            foreach arc [$edge timing_arcs] {
                lappend clock_edges [$arc from_edge_name]
            }
        }
    }
    return [lsort -unique $clock_edges]
}

# The value in seconds of the one enabled arc of ROLE from an edge of CLK to
# a transition of PIN.
proc arc_value {instance pin role clock_edge transition corner min_max} {
    set values {}
    foreach edge [get_timing_edges -from [get_pins $instance/CLK] -to [get_pins $instance/$pin]] {
        if {[$edge role] ne $role || [$edge is_disabled_constant]} {
            continue
        }
        foreach arc [$edge timing_arcs] {
            if {[$arc from_edge_name] eq $clock_edge && [$arc to_edge_name] eq $transition} {
                lappend values [$edge arc_delay $arc [sta::find_scene $corner] $min_max]
            }
        }
    }
    if {[llength $values] != 1} {
        error "$instance has [llength $values] enabled $role arcs from CLK $clock_edge to $pin $transition"
    }
    set value [lindex $values 0]
    # an exact zero is an arc that was never evaluated
    if {![string is double -strict $value] || $value == 0 || abs($value) > 1e-6} {
        error "$instance $role from CLK $clock_edge to $pin $transition at $corner is '$value'"
    }
    return $value
}

# MEASUREMENT
set figures [dict create]
foreach {clock_edge mode} $modes {
    foreach {pin level} $mode {
        set_case_analysis $level [get_ports $pin]
    }
    sta::find_delays
    foreach {instance spec} $instances {
        if {[dict get $spec mode_pins] ne {}} {
            set expected [list $clock_edge]
        } else {
            set expected [lsort [dict get $spec captures]]
        }
        set enabled [enabled_clock_edges $instance]
        if {$enabled ne $expected} {
            error "with $mode, $instance has arcs enabled from CLK '$enabled', not '$expected'"
        }
        if {$clock_edge ni [dict get $spec captures]} {
            continue
        }
        foreach corner $corners {
            foreach transition {rise fall} {
                dict set figures $corner $instance $clock_edge clock_to_q_$transition \
                    [arc_value $instance Q "Reg Clk to Q" $clock_edge $transition $corner max]
                dict set figures $corner $instance $clock_edge setup_$transition \
                    [arc_value $instance D setup $clock_edge $transition $corner max]
                dict set figures $corner $instance $clock_edge hold_$transition \
                    [arc_value $instance D hold $clock_edge $transition $corner min]
            }
        }
    }
}

# PINS AND AREA
foreach corner $corners {
    set scene [sta::find_scene $corner]
    foreach {instance spec} $instances {
        set cell [liberty_cell [dict get $libraries $corner [dict get $spec library]] [dict get $spec cell]]
        set area [get_property $cell area]
        if {![string is double -strict $area] || !($area > 0)} {
            error "the area of [dict get $spec cell] at $corner is '$area'"
        }
        dict set figures $corner $instance area $area
        foreach pin $capacitance_pins {
            if {$pin ni [dict get $spec pins]} {
                if {[$cell find_liberty_port $pin] ne "NULL"} {
                    error "[dict get $spec cell] has a pin $pin that is not listed"
                }
                continue
            }
            set port [[get_pins $instance/$pin] liberty_port]
            set range {}
            foreach min_max {min max} {
                set capacitance [$port capacitance $scene $min_max]
                if {![string is double -strict $capacitance] || !($capacitance > 0)} {
                    error "the $min_max capacitance of $instance/$pin at $corner is '$capacitance'"
                }
                lappend range $capacitance
            }
            dict set figures $corner $instance capacitance_$pin $range
        }
    }
}

# DOCUMENT
proc picoseconds {seconds} {
    set text [format %.0f [expr {$seconds * 1e12}]]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc femtofarads {range} {
    lassign [lmap farads $range {format %.2f [expr {$farads * 1e15}]}] low high
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

proc quoted {value} {
    return [expr {[llength $value] > 1 ? "'$value'" : $value}]
}

set edge_names {rise rising fall falling}
set timing_rows {
    clock_to_q_rise "CLK to Q rise"
    clock_to_q_fall "CLK to Q fall"
    setup_rise "setup, D rise"
    setup_fall "setup, D fall"
    hold_rise "hold, D rise"
    hold_fall "hold, D fall"
}

set lines {}
lappend lines "Generated by char/compare_kit.tcl, do not edit: `sta -no_init -exit char/compare_kit.tcl`\
with CORNER=[quoted $corners], OUR_LIBERTY=[quoted $our_libraries], KIT_LIBERTY=[quoted $kit_libraries],\
SLEW=$slew (ns, 20% to 80%), LOAD=$load (pF) and OUT=$out."
set header "| |"
set rule "|---|"
foreach {instance spec} $instances {
    append header " [dict get $spec cell] |"
    append rule "--:|"
}
lappend lines "" "# [dict get $instances ours cell] against [dict get $instances kit cell]"
foreach corner $corners {
    set names [lmap side {our kit} {get_property [library_read_from [dict get $libraries $corner $side]] name}]
    lappend lines "" "## $corner: [join $names " and "]" "" $header $rule
    foreach {clock_edge mode} $modes {
        set mode_text [join [lmap {pin level} $mode {string cat $pin = $level}] ", "]
        lappend lines "| **[dict get $edge_names $clock_edge] CLK edge (ps)**,\
            [dict get $instances ours cell] with $mode_text |[string repeat " |" [dict size $instances]]"
        foreach {key label} $timing_rows {
            set row "| $label |"
            foreach {instance spec} $instances {
                if {$clock_edge in [dict get $spec captures]} {
                    append row " [picoseconds [dict get $figures $corner $instance $clock_edge $key]] |"
                } else {
                    append row " no capture |"
                }
            }
            lappend lines $row
        }
    }
    lappend lines "| **pins (fF) and area (um2)** |[string repeat " |" [dict size $instances]]"
    foreach pin $capacitance_pins {
        set row "| capacitance of $pin |"
        foreach {instance spec} $instances {
            if {$pin in [dict get $spec pins]} {
                append row " [femtofarads [dict get $figures $corner $instance capacitance_$pin]] |"
            } else {
                append row " no pin |"
            }
        }
        lappend lines $row
    }
    set row "| area |"
    foreach instance [dict keys $instances] {
        append row " [format %.2f [dict get $figures $corner $instance area]] |"
    }
    lappend lines $row
}
lappend lines "" \
    "The figures of [dict get $instances ours cell] come from our own characterisation of the extracted cell (char/sequential.tcl), those of [dict get $instances kit cell] from the kit's Liberty."
set setups {}
dict for {corner by_instance} $figures {
    foreach {clock_edge mode} $modes {
        foreach transition {rise fall} {
            lappend setups [dict get $by_instance ours $clock_edge setup_$transition]
        }
    }
}
if {[tcl::mathfunc::max {*}$setups] < 0} {
    lappend lines "[dict get $instances ours cell]'s setup is negative because its latch opens after the edge."
}

file mkdir [file dirname $out]
set channel [open $out.tmp w]
puts $channel [join $lines \n]
close $channel
file rename -force $out.tmp $out
