proc fail {message} {
    puts stderr "row_ends: $message"
    exit 1
}

proc microns {value} {
    global scale
    format %.3f [expr {double($value) / $scale}]
}

# INPUTS
foreach name {LEFS DEF TAP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach path [list {*}$env(LEFS) $env(DEF)] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach path $env(LEFS) {
    if {[catch {read_lef $path} message]} {
        fail "$path: $message"
    }
}
if {[catch {read_def $env(DEF)} message]} {
    fail "$env(DEF): $message"
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
    fail "$env(DEF) holds no design"
}
set scale [$block getDefUnits]
if {[[ord::get_db] findMaster $env(TAP)] eq "NULL"} {
    fail "no LEF defines the tap $env(TAP)"
}
set rows [$block getRows]
if {[llength $rows] == 0} {
    fail "$env(DEF) has no rows"
}

# INSTANCES BY ROW
set row_of {}
foreach row $rows {
    dict set row_of [[$row getBBox] yMin] [$row getName]
}
set members {}
foreach instance [$block getInsts] {
    if {![$instance isPlaced]} {
        fail "[$instance getName] is not placed"
    }
    set box [$instance getBBox]
    set bottom [$box yMin]
    if {![dict exists $row_of $bottom]} {
        fail "[$instance getName] at y = [microns $bottom] is on no row"
    }
    dict lappend members [dict get $row_of $bottom] [list [$box xMin] [$box xMax] [[$instance getMaster] getName] [$instance getName]]
}

# ENDS
set failed 0
foreach row $rows {
    set name [$row getName]
    set box [$row getBBox]
    if {![dict exists $members $name]} {
        puts "$name FAIL holds no cell"
        set failed 1
        continue
    }
    set cells [lsort -integer -index 0 [dict get $members $name]]
    lassign [lindex $cells 0] first_left - first_master first_name
    lassign [lindex $cells end] - last_right last_master last_name
    set taps [llength [lsearch -all -index 2 -exact $cells $env(TAP)]]
    set problems {}
    if {$first_master ne $env(TAP) || $first_left != [$box xMin]} {
        lappend problems "starts with $first_master $first_name at x = [microns $first_left], not a tap at [microns [$box xMin]]"
    }
    if {$last_master ne $env(TAP) || $last_right != [$box xMax]} {
        lappend problems "ends with $last_master $last_name at x = [microns $last_right], not a tap at [microns [$box xMax]]"
    }
    if {[llength $problems] > 0} {
        puts "$name FAIL [join $problems {, and }]"
        set failed 1
    } else {
        puts "$name taps at x = [microns $first_left] and [microns $last_right], $taps taps in all"
    }
}
if {$failed} {
    fail "a row does not start and end with $env(TAP)"
}
puts "row_ends: [llength $rows] rows start and end with $env(TAP)"
