package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template template.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# FLOORPLAN
set env(ROOT) $root
set status [catch {exec openroad -exit -no_init [file join $root tests cases tracks floorplan.tcl] 2>@1} output]
set report [lsearch -all -inline -regexp [split $output \n] {^(track|site|rows) }]

test openroad-runs {OpenROAD reads the site LEF and makes the tracks} -body {
    list $status [lsearch -all -inline -glob [split $output \n] {*ERROR*}]
} -result {0 {}}

test site {the site LEF agrees with the template} -body {
    lsearch -inline -glob $report {site *}
} -result [format "site %s CORE %.2f %.2f symmetry 010" $template(site) $template(site_width) $template(height)]

test rows {three rows fill a core 3 rows high} -body {
    lsearch -inline -glob $report {rows *}
} -result {rows 3}

# OpenROAD puts no track on the die edge when the offset is zero, so the
# first horizontal track of Metal1 to Metal4 is at 0.42.
test row-metals {Metal1 to Metal4 cross on the Via1 landings of the cells} -body {
    lsearch -all -inline -regexp $report {^track Metal[1-4] }
} -result {{track Metal1 x 0.24 0.72 y 0.42 0.84} {track Metal2 x 0.24 0.72 y 0.42 0.84} {track Metal3 x 0.24 0.72 y 0.42 0.84} {track Metal4 x 0.24 0.72 y 0.42 0.84}}

test upper-metals {Metal5 and the top metals get tracks} -body {
    lsearch -all -inline -regexp $report {^track (Metal5|TopMetal[12]) }
} -result {{track Metal5 x 3.48 6.96 y 0.48 0.96} {track TopMetal1 x 1.46 3.74 y 1.46 3.74} {track TopMetal2 x 2.00 6.00 y 2.00 6.00}}

cleanupTests
