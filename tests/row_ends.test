package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rows]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set lefs [list [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
    [file join $root template mfab_site.lef]]
foreach cell {mfab_tap mfab_inv_1 mfab_fill_1} {
    lappend lefs [file join $root cells $cell $cell.lef]
}

# HELPERS
proc ends {def {tap mfab_tap} {extra {}}} {
    global env root cases lefs
    set env(LEFS) [concat $lefs $extra]
    set env(DEF) [file join $cases $def]
    set env(TAP) $tap
    set status [catch {exec openroad -exit -no_init [file join $root check row_ends.tcl] 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^(ROW_|row_ends:)}]
    return [list $status $lines]
}

# ROWS
test good {two rows that start and end with a tap pass} -body {
    ends good.def
} -result {0 {{ROW_0 taps at x = 0.000 and 4.800, 2 taps in all} {ROW_1 taps at x = 0.000 and 4.800, 2 taps in all} {row_ends: 2 rows start and end with mfab_tap}}}

test inverter-at-end {a row that ends with an inverter fails} -body {
    lindex [ends inverter_at_end.def] 0
} -result 1

# The same placements with the components listed in reverse: the ends are
# found by position, not by the order of the DEF.
test good-reversed {two good rows listed in reverse pass} -body {
    ends good_reversed.def
} -result {0 {{ROW_0 taps at x = 0.000 and 4.800, 2 taps in all} {ROW_1 taps at x = 0.000 and 4.800, 2 taps in all} {row_ends: 2 rows start and end with mfab_tap}}}

test inverter-at-end-reversed {a row ending with an inverter that is listed first fails} -body {
    lsearch -inline -glob [lindex [ends inverter_at_end_reversed.def] 1] {ROW_1 *}
} -result {ROW_1 FAIL ends with mfab_inv_1 inverter3 at x = 4.800, not a tap at 4.800}

test inverter-at-end-line {the failing row is named with its last cell} -body {
    lsearch -inline -glob [lindex [ends inverter_at_end.def] 1] {ROW_1 *}
} -result {ROW_1 FAIL ends with mfab_inv_1 inverter3 at x = 4.800, not a tap at 4.800}

test tap-one-site-short {an end tap one site short of the row end fails} -body {
    ends tap_one_site_short.def
} -result {1 {{ROW_0 taps at x = 0.000 and 4.800, 2 taps in all} {ROW_1 FAIL ends with mfab_tap right1 at x = 4.320, not a tap at 4.800} {row_ends: a row does not start and end with mfab_tap}}}

test fill-at-start {a row that starts with a filler fails} -body {
    ends fill_at_start.def
} -result {1 {{ROW_0 taps at x = 0.000 and 4.800, 2 taps in all} {ROW_1 FAIL starts with mfab_fill_1 fill1 at x = 0.000, not a tap at 0.000} {row_ends: a row does not start and end with mfab_tap}}}

test empty-row {a row with no cell fails} -body {
    ends empty_row.def
} -result {1 {{ROW_0 taps at x = 0.000 and 4.800, 2 taps in all} {ROW_1 FAIL holds no cell} {row_ends: a row does not start and end with mfab_tap}}}

test wrong-tap {taps of another name fail every row} -body {
    ends good.def mfab_fill_1
} -result {1 {{ROW_0 FAIL starts with mfab_tap left0 at x = 0.000, not a tap at 0.000, and ends with mfab_tap right0 at x = 4.800, not a tap at 4.800} {ROW_1 FAIL starts with mfab_tap left1 at x = 0.000, not a tap at 0.000, and ends with mfab_tap right1 at x = 4.800, not a tap at 4.800} {row_ends: a row does not start and end with mfab_fill_1}}}

# INPUTS
test no-rows {a design with no rows fails} -body {
    ends no_rows.def
} -result [list 1 [list "row_ends: [file join $cases no_rows.def] has no rows"]]

test garbled {a garbled DEF fails with the parser's error} -body {
    ends garbled.def
} -result [list 1 [list "row_ends: [file join $cases garbled.def]: ODB-0421"]]

test missing-def {a missing DEF fails} -body {
    ends missing.def
} -result [list 1 [list "row_ends: cannot read [file join $cases missing.def]"]]

test missing-lef {a missing LEF fails} -body {
    ends good.def mfab_tap [file join $cases missing.lef]
} -result [list 1 [list "row_ends: cannot read [file join $cases missing.lef]"]]

test unknown-tap {a tap that no LEF defines fails} -body {
    ends good.def nokit_tap
} -result {1 {{row_ends: no LEF defines the tap nokit_tap}}}

cleanupTests
