package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty_folder [file join $root build lib]
set netlist_path [file join $root build extracted mfab_inv_1.spice]
set scratch [file join $root build tests interpolation]
file delete -force $scratch
file mkdir $scratch

source [file join $root char char.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1

# LIMITS
# A table value may miss ngspice by 5% of the simulated figure or by 2 ps,
# whichever is looser, as signoff allows at grid points.
set relative_limit 0.05
set absolute_limit 0.002

# Liberty table, the output edge and the figure that measure_point gives for it.
set table_figures {
    cell_rise       {rise delay}
    cell_fall       {fall delay}
    rise_transition {rise slew}
    fall_transition {fall slew}
}

# TABLES
# The four delay and slew tables of one arc of a cell, which must share one
# grid.
proc liberty_tables {liberty_path cell output input} {
    global table_figures
    set pin [liberty::named_group [liberty::named_group [liberty::read $liberty_path] cell $cell] pin $output]
    set timing {}
    foreach group [liberty::groups $pin timing] {
        if {[liberty::value $group related_pin] eq $input} {
            set timing $group
        }
    }
    if {$timing eq ""} {
        error "$cell in $liberty_path has no timing of $output from $input"
    }
    set tables [dict create]
    foreach name [dict keys $table_figures] {
        set groups [liberty::groups $timing $name]
        if {[llength $groups] != 1} {
            error "$cell in $liberty_path has [llength $groups] $name tables from $input to $output"
        }
        set table [liberty::table [lindex $groups 0]]
        foreach key {index_1 index_2} {
            if {[dict size $tables] && [dict get $table $key] ne [dict get [lindex [dict values $tables] 0] $key]} {
                error "$name of $cell in $liberty_path has a grid of its own"
            }
        }
        dict set tables $name $table
    }
    return $tables
}

# Middle of every grid cell, as {slew load} pairs.
proc midpoints {table} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set points {}
    foreach first_slew [lrange $slews 0 end-1] second_slew [lrange $slews 1 end] {
        foreach first_load [lrange $loads 0 end-1] second_load [lrange $loads 1 end] {
            lappend points [list [expr {($first_slew + $second_slew) / 2.0}] [expr {($first_load + $second_load) / 2.0}]]
        }
    }
    return $points
}

# Bilinear interpolation inside the grid, as OpenSTA does between points.
proc bilinear {table slew load} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set i [bracket $slews $slew slew]
    set j [bracket $loads $load load]
    set x [expr {($slew - [lindex $slews $i]) / ([lindex $slews $i+1] - [lindex $slews $i])}]
    set y [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set values [dict get $table values]
    return [expr {(1 - $x) * (1 - $y) * [lindex $values $i $j] + $x * (1 - $y) * [lindex $values $i+1 $j]
        + (1 - $x) * $y * [lindex $values $i $j+1] + $x * $y * [lindex $values $i+1 $j+1]}]
}

proc bracket {index value name} {
    if {[llength $index] < 2 || $value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$name $value lies outside the table's index [join $index {, }]"
    }
    for {set i 0} {$i < [llength $index] - 2} {incr i} {
        if {$value <= [lindex $index $i+1]} {
            break
        }
    }
    return $i
}

# SIMULATION
# One deck of char.tcl for every point and side state, each in its own run
# folder and with one thread. Figures come back in ns, each the greatest over
# the side states, as the characteriser takes them.
proc simulate_points {corner cell input output points netlist folder} {
    global cell_table corner_table table_figures
    set cell_row [dict get $cell_table $cell]
    set ports [subcircuit_ports $netlist $cell]
    check_ports $ports $cell_row
    set sides [cell_moves $cell_row $input]

    file delete -force $folder
    set runs {}
    set k 0
    foreach point $points {
        lassign $point slew load
        set ramp [expr {[measure::ramp $slew] * 1e-9}]
        set farads [expr {$load * 1e-12}]
        set times [edge_times $ramp $farads [dict get $cell_row drive]]
        foreach move $sides {
            lassign $move side partner
            set run [file join $folder point$k]
            point_deck $run "$cell $input edges, slew $slew ns, load $load pF at $corner" \
                $corner $netlist $cell $ports $cell_row $input $side $ramp $farads $times $partner
            lappend runs [list $times $run]
            incr k
        }
    }

    if {[catch {exec nproc} workers]} {
        set workers 1
    }
    run_folders [lmap run $runs {lindex $run 1}] $workers

    set vdd [dict get $corner_table $corner vdd]
    set figures {}
    set k 0
    foreach point $points {
        set per_side {}
        foreach move $sides {
            lassign [lindex $runs $k] times run
            lappend per_side [point_figures $run $cell_row $input $move $vdd $times $output]
            incr k
        }
        set greatest [dict create]
        foreach name [dict keys $table_figures] {
            dict set greatest $name [measure::greatest [lmap side $per_side {dict get $side $name}]]
        }
        lappend figures $greatest
    }
    return $figures
}

proc point_figures {run cell_row input move vdd times output} {
    global table_figures
    lassign $move side partner
    if {[catch {measure_point [file join $run wave.txt] $cell_row $input $side $vdd $times $partner} result]} {
        error "$result (in $run)"
    }
    set figures [dict create]
    dict for {name key} $table_figures {
        lassign $key direction figure
        if {![dict exists $result outputs $output $direction $figure]} {
            error "no $figure of $output going $direction (in $run)"
        }
        dict set figures $name [expr {[dict get $result outputs $output $direction $figure] * 1e9}]
    }
    return $figures
}

# COMPARISON
# A row is a dict of corner, table, slew, load, liberty and ngspice (ns).
# Judging adds the error in ns and its share of the allowed miss.
proc judge {row} {
    global relative_limit absolute_limit
    set error [expr {abs([dict get $row liberty] - [dict get $row ngspice])}]
    set allowed [expr {max($relative_limit * abs([dict get $row ngspice]), $absolute_limit)}]
    return [dict merge $row [dict create error $error share [expr {$error / $allowed}]]]
}

proc worst_row {rows} {
    if {![llength $rows]} {
        error "no points to judge"
    }
    set worst {}
    foreach row $rows {
        set row [judge $row]
        if {$worst eq "" || [dict get $row share] > [dict get $worst share]} {
            set worst $row
        }
    }
    return $worst
}

proc describe {row} {
    dict with row {
        return [format "%s at %s, slew %.4g ns, load %.4g pF: Liberty %.4g ps, ngspice %.4g ps, off by %.3g ps (%.2f%%), %.2f of the allowed miss" \
            $table $corner $slew $load [expr {$liberty * 1e3}] [expr {$ngspice * 1e3}] \
            [expr {$error * 1e3}] [expr {100 * $error / abs($ngspice)}] $share]
    }
}

# Interpolated against simulated at every midpoint of one corner's tables.
proc corner_rows {corner} {
    global liberty_folder netlist_path scratch table_figures
    set tables [liberty_tables [file join $liberty_folder mfab_$corner.lib] mfab_inv_1 Y A]
    set points [midpoints [dict get $tables cell_rise]]
    set figures [simulate_points $corner mfab_inv_1 A Y $points $netlist_path [file join $scratch $corner]]
    set rows {}
    foreach point $points simulated $figures {
        lassign $point slew load
        foreach name [dict keys $table_figures] {
            lappend rows [dict create corner $corner table $name slew $slew load $load \
                liberty [bilinear [dict get $tables $name] $slew $load] ngspice [dict get $simulated $name]]
        }
    }
    return $rows
}

proc verdict {corner} {
    set worst [worst_row [corner_rows $corner]]
    puts "worst between grid points: [describe $worst]"
    if {[dict get $worst share] > 1} {
        return "miss: [describe $worst]"
    }
    return ok
}

# HELPERS
proc row {table liberty ngspice} {
    dict create corner tt table $table slew 0.1 load 0.01 liberty $liberty ngspice $ngspice
}

proc plane {slews loads} {
    set values [lmap slew $slews {lmap load $loads {expr {0.01 + 0.2 * $slew + 3 * $load + 7 * $slew * $load}}}]
    dict create index_1 $slews index_2 $loads values $values
}

# A one-cell library with the named tables of an inverter arc, each on a
# 2 by 2 grid, the odd one's loads up to 0.02 pF instead of 0.01 pF.
proc inverter_library {path names {odd ""}} {
    global corner_table
    set timing [list \
        [liberty::attribute related_pin [liberty::quote A]] \
        [liberty::attribute timing_sense negative_unate] \
        [liberty::attribute timing_type combinational]]
    foreach name $names {
        set loads [expr {$name eq $odd ? {0.001 0.02} : {0.001 0.01}}]
        lappend timing [table_group $name delay_x1 {0.01 0.1} $loads {{0.01 0.03} {0.02 0.04}} 1]
    }
    set pins [list \
        [liberty::group pin A [list [liberty::attribute direction input]]] \
        [liberty::group pin Y [list [liberty::attribute direction output] \
            [liberty::attribute function [liberty::quote !A]] [liberty::group timing {} $timing]]]]
    liberty::write $path [liberty::library mfab_inv_1_tt tt \
        [dict get $corner_table tt vdd] [dict get $corner_table tt temp] \
        [liberty::templates 1 {0.01 0.1} {0.001 0.01}] \
        [list [liberty::group cell mfab_inv_1 [list [liberty::attribute area 4.8384] {*}$pins]]]]
    return $path
}

# GRID
test midpoints-count {a 3 by 3 grid has four midpoints, slew first} -body {
    midpoints [dict create index_1 {0.01 0.03 0.07} index_2 {0.001 0.003 0.009} values {}]
} -result {{0.02 0.002} {0.02 0.006} {0.05 0.002} {0.05 0.006}}

test bilinear-plane {a bilinear surface is reproduced between points} -body {
    set table [plane {0.01 0.04 0.15} {0.001 0.005 0.02}]
    set value [bilinear $table 0.095 0.0125]
    expr {abs($value - (0.01 + 0.2 * 0.095 + 3 * 0.0125 + 7 * 0.095 * 0.0125)) < 1e-12}
} -result 1

test bilinear-corner {the last grid point is inside the table} -body {
    bilinear [plane {0.01 0.04} {0.001 0.005}] 0.04 0.005
} -result [expr {0.01 + 0.2 * 0.04 + 3 * 0.005 + 7 * 0.04 * 0.005}]

test bilinear-outside {a point past the last slew fails} -body {
    bilinear [plane {0.01 0.04} {0.001 0.005}] 0.0401 0.002
} -returnCodes error -result {slew 0.0401 lies outside the table's index 0.01, 0.04}

# LIMITS
test limit-relative-inside {4.9% off 100 ps passes} -body {
    expr {[dict get [judge [row cell_rise 0.1049 0.1]] share] <= 1}
} -result 1

test limit-relative-past {5.1% off 100 ps fails} -body {
    expr {[dict get [judge [row cell_rise 0.0949 0.1]] share] <= 1}
} -result 0

test limit-absolute-inside {1.9 ps off 20 ps passes, since 2 ps is looser than 5% there} -body {
    expr {[dict get [judge [row cell_fall 0.0219 0.02]] share] <= 1}
} -result 1

test limit-absolute-past {2.1 ps off 20 ps fails} -body {
    expr {[dict get [judge [row cell_fall 0.0179 0.02]] share] <= 1}
} -result 0

# WORST POINT
test worst-ascending {the larger of two misses is reported, smaller first} -body {
    dict get [worst_row [list [row cell_rise 0.103 0.1] [row fall_transition 0.2 0.21]]] table
} -result fall_transition

test worst-descending {the larger of two misses is reported, larger first} -body {
    dict get [worst_row [list [row fall_transition 0.2 0.21] [row cell_rise 0.103 0.1]]] table
} -result fall_transition

test worst-empty {no points fail} -body {
    worst_row {}
} -returnCodes error -result {no points to judge}

# MISSING INPUTS
test table-missing {a library without fall_transition fails} -body {
    liberty_tables [inverter_library [file join $scratch no_fall_transition.lib] {cell_rise cell_fall rise_transition}] \
        mfab_inv_1 Y A
} -returnCodes error -match glob -result {mfab_inv_1 in *no_fall_transition.lib has 0 fall_transition tables from A to Y}

test table-own-grid {a table on other loads than the rest fails} -body {
    liberty_tables [inverter_library [file join $scratch own_grid.lib] \
        {cell_rise cell_fall rise_transition fall_transition} cell_fall] mfab_inv_1 Y A
} -returnCodes error -match glob -result {cell_fall of mfab_inv_1 in *own_grid.lib has a grid of its own}

test library-missing {a missing library fails} -body {
    liberty_tables [file join $scratch none.lib] mfab_inv_1 Y A
} -returnCodes error -match glob -result {there is no Liberty file *none.lib}

test wave-missing {a run folder with no ngspice output fails} -body {
    file mkdir [file join $scratch silent]
    point_figures [file join $scratch silent] [dict get $cell_table mfab_inv_1] A {} 1.2 {1e-10 1e-9 2e-9 1e-11} Y
} -returnCodes error -match glob -result {no waveform file wave.txt (in *silent)}

test ngspice-fails {a netlist that ngspice cannot read fails} -body {
    set netlist [file join $scratch garbled.spice]
    set channel [open $netlist w]
    puts $channel ".subckt mfab_inv_1 A Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=0.7u l=0.13u\n.ends mfab_inv_1"
    close $channel
    simulate_points tt mfab_inv_1 A Y {{0.02 0.002}} $netlist [file join $scratch garbled]
} -returnCodes error -match glob -result {ngspice failed in *garbled*point0: child process exited abnormally}

# BETWEEN GRID POINTS
test interpolation-tt {mfab_inv_1 delays and slews at every midpoint at tt} -body {
    verdict tt
} -result ok

test interpolation-ss {mfab_inv_1 delays and slews at every midpoint at ss} -body {
    verdict ss
} -result ok

cleanupTests
