package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pins]

# HELPERS
proc landing {args} {
    global root cases
    set paths {}
    foreach name $args {
        lappend paths [file join $cases $name]
    }
    set status [catch {exec [info nameofexecutable] [file join $root check pin_landing.tcl] {*}$paths 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "error $code"
        }
    }
    set lines [split $output \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status $lines]
}

proc verdict {args} {
    lassign [landing {*}$args] status lines
    return $status
}

proc line {name pattern args} {
    lassign [landing {*}$args] status lines
    list $status [lsearch -inline -glob $lines "$name $pattern*"]
}

# TRACKS
test track1 {a pin whose only landing is on track 1 fails} -body {
    line track1 A track1.lef
} -result {1 {track1 A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

test track2 {a pin on a track-2 landing passes and names it} -body {
    line track2_endcap_x A track2_endcap_x.lef
} -result {0 {track2_endcap_x A landing at 0.240 0.840 (site 0, track 2), 1 in all}}

test track6 {a pin on a track-6 landing passes} -body {
    line track6 A track6.lef
} -result {0 {track6 A landing at 0.240 2.520 (site 0, track 6), 1 in all}}

test track7 {a pin whose only landing is on track 7 fails} -body {
    line track7 A track7.lef
} -result {1 {track7 A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

# ENCLOSURE
test endcap-x {endcaps of exactly 0.05 left and right with 0.01 above and below pass} -body {
    verdict track2_endcap_x.lef
} -result 0

test endcap-y {endcaps of exactly 0.05 above and below with 0.01 left and right pass} -body {
    verdict track2_endcap_y.lef
} -result 0

test endcap-x-short {a left endcap 0.004 short of 0.05 fails} -body {
    line endcap_x_short A endcap_x_short.lef
} -result {1 {endcap_x_short A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

test endcap-y-short {a lower endcap 0.004 short of 0.05 fails} -body {
    line endcap_y_short A endcap_y_short.lef
} -result {1 {endcap_y_short A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

test side-short {a side enclosure 0.004 short of 0.01 fails} -body {
    line side_short A side_short.lef
} -result {1 {side_short A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

# MERGED RECTANGLES
# The rectangles of one pin count together, so two abutting strips that
# only cover the pad between them pass, and a gap of 0.004 between them fails.
test split {two abutting rectangles that cover the pad only together pass} -body {
    line split A split.lef
} -result {0 {split A landing at 0.240 0.840 (site 0, track 2), 1 in all}}

test split-ports {the same two rectangles in two PORT blocks pass} -body {
    verdict split_ports.lef
} -result 0

test split-gap {two rectangles with a gap of 0.004 across the pad fail} -body {
    line split_gap A split_gap.lef
} -result {1 {split_gap A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

# SITES
test offsite-output {an output pin centred between two sites fails} -body {
    line offsite_output Y offsite_output.lef
} -result {1 {offsite_output Y FAIL no Via1 landing on Metal1 tracks 2 to 6}}

test offsite-wide-output {an output pin off the site centre that still covers a landing passes} -body {
    line offsite_wide_output Y offsite_wide_output.lef
} -result {0 {offsite_wide_output Y landing at 0.720 0.840 (site 1, track 2), 4 in all}}

test last-site {a landing in the last site of a cell passes} -body {
    line last_site A last_site.lef
} -result {0 {last_site A landing at 1.200 0.840 (site 2, track 2), 1 in all}}

test past-last-site {a landing one site past the cell edge fails} -body {
    line past_last_site A past_last_site.lef
} -result {1 {past_last_site A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

# PIN KINDS
test rails-only {supply pins are reported and not required to land} -body {
    landing rails_only.lef
} -result {0 {{rails_only VDD is a supply (USE POWER), which needs no landing} {rails_only VSS is a supply (USE GROUND), which needs no landing}}}

test rail-signal {a rail that is not a supply pin must land} -body {
    line rail_signal VDD rail_signal.lef
} -result {1 {rail_signal VDD FAIL no Via1 landing on Metal1 tracks 2 to 6}}

test no-metal1 {a pin with no Metal1 shape fails} -body {
    line no_metal1 A no_metal1.lef
} -result {1 {no_metal1 A FAIL no Metal1 shape}}

# ORDER
test first-pin-short {a short first pin fails while the second passes} -body {
    list [line first_pin_short A first_pin_short.lef] [line first_pin_short Y first_pin_short.lef]
} -result {{1 {first_pin_short A FAIL no Via1 landing on Metal1 tracks 2 to 6}} {1 {first_pin_short Y landing at 1.200 0.840 (site 2, track 2), 1 in all}}}

test second-pin-short {a short second pin fails after the first passes} -body {
    list [line second_pin_short A second_pin_short.lef] [line second_pin_short Y second_pin_short.lef]
} -result {{1 {second_pin_short A landing at 0.240 0.840 (site 0, track 2), 1 in all}} {1 {second_pin_short Y FAIL no Via1 landing on Metal1 tracks 2 to 6}}}

test files-bad-last {a failing file after a passing one fails} -body {
    line track1 A track2_endcap_x.lef track1.lef
} -result {1 {track1 A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

test files-bad-first {a failing file before a passing one fails} -body {
    line track1 A track1.lef track2_endcap_x.lef
} -result {1 {track1 A FAIL no Via1 landing on Metal1 tracks 2 to 6}}

# METAL2 CLEARANCE
# A router's Metal2 on a landing is a 0.20 um wire along the landing's track
# across the cell, and must keep M2.b (0.21) from every Metal2 of another net.
test m2-clear {a track 0.21 from OBS Metal2 passes} -body {
    line m2_clear A m2_clear.lef
} -result {0 {m2_clear A landing at 0.240 0.840 (site 0, track 2), 1 in all}}

test m2-short {a track 0.20 from OBS Metal2 fails and names the shape} -body {
    list [line m2_short A m2_short.lef] [line m2_short "A blocked" m2_short.lef]
} -result {{1 {m2_short A FAIL every Via1 landing is blocked by Metal2 within M2.b, 1 in all}} {1 {m2_short A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.200 from OBS Metal2 0.540 0.500 0.740 2.800}}}

test m2-over {OBS Metal2 on the landing fails} -body {
    line m2_over "A blocked" m2_over.lef
} -result {1 {m2_over A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.000 from OBS Metal2 0.140 0.500 0.340 2.800}}

test m2-track-above {OBS Metal2 on the track well above the landing fails} -body {
    line m2_track_above "A blocked" m2_track_above.lef
} -result {1 {m2_track_above A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.000 from OBS Metal2 0.100 2.600 0.300 2.800}}

test m2-track-below {OBS Metal2 0.15 beside the track below the landing fails} -body {
    line m2_track_below "A blocked" m2_track_below.lef
} -result {1 {m2_track_below A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.150 from OBS Metal2 0.490 0.200 0.690 0.400}}

test m2-other-pin {Metal2 of another pin blocks, and does not block its own pin} -body {
    list [line m2_other_pin "A blocked" m2_other_pin.lef] [line m2_other_pin Y m2_other_pin.lef]
} -result {{1 {m2_other_pin A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.110 from Metal2 of PIN Y 0.450 0.500 0.650 2.800}} {1 {m2_other_pin Y landing at 1.200 0.840 (site 2, track 2), 1 in all}}}

test m2-supply {Metal2 of a supply pin blocks} -body {
    line m2_supply "A blocked" m2_supply.lef
} -result {1 {m2_supply A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.110 from Metal2 of PIN VDD 0.450 0.500 0.650 3.360}}

test m2-same-pin {Metal2 of the same pin on and beside the landing does not block} -body {
    line m2_same_pin A m2_same_pin.lef
} -result {0 {m2_same_pin A landing at 0.240 0.840 (site 0, track 2), 1 in all}}

# The named shape is the nearest one, whichever comes first in the OBS.
test m2-nearest-first {the nearer of two blocking shapes is named when it comes first} -body {
    line m2_nearest_first "A blocked" m2_nearest_first.lef
} -result {1 {m2_nearest_first A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.080 from OBS Metal2 0.000 0.500 0.060 2.800}}

test m2-nearest-last {the nearer of two blocking shapes is named when it comes last} -body {
    line m2_nearest_last "A blocked" m2_nearest_last.lef
} -result {1 {m2_nearest_last A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.080 from OBS Metal2 0.000 0.500 0.060 2.800}}

test m2-first-site-blocked {a blocked first landing leaves the clean second one} -body {
    line m2_first_site_blocked A m2_first_site_blocked.lef
} -result {0 {m2_first_site_blocked A landing at 0.720 0.840 (site 1, track 2), 1 in all, 1 blocked by Metal2}}

test m2-second-site-blocked {a blocked second landing leaves the clean first one} -body {
    line m2_second_site_blocked A m2_second_site_blocked.lef
} -result {0 {m2_second_site_blocked A landing at 0.240 0.840 (site 0, track 2), 1 in all, 1 blocked by Metal2}}

test m2-all-blocked {a pin whose landings are all blocked names each one's shape} -body {
    lassign [landing m2_all_blocked.lef] status lines
    list $status {*}[lsearch -all -inline -glob $lines "m2_all_blocked A *"]
} -result {1 {m2_all_blocked A FAIL every Via1 landing is blocked by Metal2 within M2.b, 2 in all} {m2_all_blocked A blocked at 0.240 0.840 (site 0, track 2): its track passes 0.090 from OBS Metal2 0.000 0.500 0.050 2.800} {m2_all_blocked A blocked at 0.720 0.840 (site 1, track 2): its track passes 0.110 from OBS Metal2 0.930 0.500 1.130 2.800}}

# BAD INPUT
test no-argument {no LEF named fails} -body {
    landing
} -result {1 {{pin_landing: usage: tclsh check/pin_landing.tcl CELL.lef ...}}}

test missing-file {a missing LEF fails} -body {
    lassign [landing nothing_here.lef] status lines
    list $status [string match "pin_landing: *nothing_here.lef: no such file" [lindex $lines 0]]
} -result {1 1}

test empty-file {an empty file fails} -body {
    lindex [landing empty.lef] 0
} -result 1

test no-macro {a LEF with no MACRO fails} -body {
    lassign [landing no_macro.lef] status lines
    list $status [string match "*no_macro.lef: no MACRO" [lindex $lines 0]]
} -result {1 1}

test no-size {a MACRO with no SIZE fails} -body {
    lassign [landing no_size.lef] status lines
    list $status [string match "*MACRO no_size has no SIZE" [lindex $lines 0]]
} -result {1 1}

test garbled-rect {a RECT with three numbers fails} -body {
    lassign [landing garbled_rect.lef] status lines
    list $status [string match "*garbled_rect.lef:17: cannot read *" [lindex $lines 0]]
} -result {1 1}

test garbled-number {a RECT with a garbled number fails} -body {
    lassign [landing garbled_number.lef] status lines
    list $status [string match "*garbled_number.lef:17: cannot read *" [lindex $lines 0]]
} -result {1 1}

test no-semicolon {a RECT with no semicolon fails} -body {
    lassign [landing no_semicolon.lef] status lines
    list $status [string match "*no_semicolon.lef:17: cannot read *" [lindex $lines 0]]
} -result {1 1}

test polygon {a POLYGON in a pin fails as unread} -body {
    lassign [landing polygon.lef] status lines
    list $status [string match "*polygon.lef:17: cannot read *" [lindex $lines 0]]
} -result {1 1}

test unknown-statement {an unknown statement in a PORT fails} -body {
    lassign [landing unknown_statement.lef] status lines
    list $status [string match "*unknown_statement.lef:18: cannot read *" [lindex $lines 0]]
} -result {1 1}

test end-mismatch {a PIN closed under another name fails} -body {
    lassign [landing end_mismatch.lef] status lines
    list $status [string match "*'END Y' ends PIN A of end_mismatch" [lindex $lines 0]]
} -result {1 1}

test truncated {a file that ends inside a PORT fails} -body {
    lassign [landing truncated.lef] status lines
    list $status [string match "*truncated.lef: the file ends inside a port block" [lindex $lines 0]]
} -result {1 1}

test m2-garbled-obs {a Metal2 RECT with three numbers in an OBS fails} -body {
    lassign [landing m2_garbled_obs.lef] status lines
    list $status [string match "*m2_garbled_obs.lef:40: cannot read *" [lindex $lines 0]]
} -result {1 1}

test m2-garbled-pin {a Metal2 RECT with a garbled number in a pin fails} -body {
    lassign [landing m2_garbled_pin.lef] status lines
    list $status [string match "*m2_garbled_pin.lef:27: cannot read *" [lindex $lines 0]]
} -result {1 1}

test obs-polygon {a POLYGON in an OBS fails as unread} -body {
    lassign [landing m2_obs_polygon.lef] status lines
    list $status [string match "*m2_obs_polygon.lef:40: cannot read *" [lindex $lines 0]]
} -result {1 1}

test obs-no-layer {an OBS RECT before any LAYER fails} -body {
    lassign [landing m2_obs_no_layer.lef] status lines
    list $status [string match "*m2_obs_no_layer.lef:39: RECT before any LAYER in the OBS of m2_obs_no_layer" [lindex $lines 0]]
} -result {1 1}

# BUILT CELLS
test built {every LEF in build/lef has its signal pins on landings} -body {
    set paths [lsort [glob -nocomplain -directory [file join $root build lef] *.lef]]
    if {[llength $paths] == 0} {
        return "no LEF in build/lef"
    }
    set status [catch {exec [info nameofexecutable] [file join $root check pin_landing.tcl] {*}$paths 2>@1} output]
    if {$status != 0} {
        return $output
    }
    return pass
} -result pass

cleanupTests
