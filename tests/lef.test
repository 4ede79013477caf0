package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lef]
set work [file join $root build tests lef]

if {[info exists env(PDK_ROOT)]} {
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
} else {
    set magicrc /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
}

# HELPERS
proc run {command} {
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "error $code"
        }
    }
    return [list $status $output]
}

proc write_lef {name cell {cdl ""}} {
    global env root cases work magicrc
    if {$cdl eq ""} {
        set cdl [file join $cases case_inv.cdl]
    }
    set lef [file join $work $name.lef]
    file delete -force $lef
    set folder [file join $work magic $name]
    file mkdir $folder
    set env(CELL) $cell
    set env(GDS) [file join $work $name.gds]
    set env(LEF) $lef
    set env(CDL) $cdl
    set here [pwd]
    cd $folder
    set result [run [list magic -dnull -noconsole \
        -rcfile $magicrc \
        [file join $root magic lef.tcl] < /dev/null]]
    cd $here
    unset env(CELL) env(GDS) env(LEF) env(CDL)
    lassign $result status output
    set messages [lsearch -all -inline -glob [split $output \n] "lef.tcl: *"]
    return [list $status $messages]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# CASES
file delete -force $work
file mkdir $work
set made [run [list klayout -zz -rd out=$work -r [file join $cases cells.rb]]]

test cases-made {the case layouts are written} -body {
    set made
} -result {0 {}}

# GOOD CELL
test good {a labelled cell with pin shapes gives a LEF} -body {
    write_lef good case_inv
} -result {0 {}}

test good-header {the LEF carries the template's class, site, symmetry and boundary size} -body {
    set text [read_text [file join $work good.lef]]
    lmap pattern {
        {CLASS CORE ;} {FOREIGN case_inv ;} {ORIGIN 0.000 0.000 ;} {SIZE 1.440 BY 3.360 ;}
        {SYMMETRY X Y ;} {SITE mfab_site ;}
    } {string first $pattern $text}
} -match regexp -result {^\d+ \d+ \d+ \d+ \d+ \d+$}

test good-pins {pins follow the netlist order with its directions and supply uses} -body {
    set text [read_text [file join $work good.lef]]
    regexp -all -inline {PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;\n(    SHAPE (\S+) ;\n)?} $text
} -result {{PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
} A INPUT SIGNAL {} {} {PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
} Y OUTPUT SIGNAL {} {} {PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
} VDD INOUT POWER {    SHAPE ABUTMENT ;
} ABUTMENT {PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
} VSS INOUT GROUND {    SHAPE ABUTMENT ;
} ABUTMENT}

test good-rails {rails keep their drawn extent past the boundary} -body {
    set text [read_text [file join $work good.lef]]
    list [string first {RECT -0.240 -0.150 1.680 0.150 ;} $text] [string first {RECT -0.240 3.210 1.680 3.510 ;} $text]
} -match regexp -result {^\d+ \d+$}

test good-repeat {a second run in another folder gives the same LEF below a generator line with no path or date} -body {
    file copy -force [file join $work good.gds] [file join $work again.gds]
    write_lef again case_inv
    set first [split [read_text [file join $work good.lef]] \n]
    set second [split [read_text [file join $work again.lef]] \n]
    set body [join [lrange $first 1 end] \n]
    list [expr {$body eq [join [lrange $second 1 end] \n]}] [lindex $first 0] \
        [string first $root $body] [regexp {#|DATE} $body]
} -result {1 {# case_inv written by Magic from build/tests/lef/good.gds with magic/lef.tcl (make lef)} -1 0}

test two-part-pin {both rectangles of a pin drawn in two parts are in the PIN, with no OBS} -body {
    lassign [write_lef two_part_pin case_inv] status messages
    set text [read_text [file join $work two_part_pin.lef]]
    regexp {PIN Y\n(.*?)END Y\n} $text -> block
    list $status [regexp {RECT 0\.600 2\.400 1\.310 2\.620 ;} $block] [string first OBS $text]
} -result {0 1 -1}

test good-landing {the LEF passes the pin-landing check} -body {
    lindex [run [list [info nameofexecutable] [file join $root check pin_landing.tcl] [file join $work good.lef]]] 0
} -result 0

# FAILURES
test missing-gds {a missing GDS fails} -body {
    write_lef nothing_here case_inv
} -match glob -result {1 {{lef.tcl: case_inv: no layout */nothing_here.gds}}}

test no-labels {a cell with no labels fails} -body {
    write_lef no_labels case_inv
} -match glob -result {1 {{lef.tcl: case_inv: no labels in */no_labels.gds}}}

test off-pin {a port's label with no pin shape under it fails} -body {
    write_lef off_pin case_inv
} -result {1 {{lef.tcl: case_inv: label Y of a port is not on a pin shape}}}

test inner-label {a label of an inner net is taken, and the net stays out of the pins} -body {
    lassign [write_lef inner_label case_inv] status messages
    set text [read_text [file join $work inner_label.lef]]
    list $status [regexp {PIN mid} $text] [regexp {OBS.*RECT 0\.550 1\.000 0\.900 1\.300 ;} $text]
} -result {0 0 1}

test extra-pin {a pin shape whose label is no port of the netlist fails} -body {
    write_lef extra_pin case_inv
} -result {1 {{lef.tcl: case_inv: pin X is not a port of case_inv in */case_inv.cdl}}} -match glob

test no-boundary {a cell with no prBoundary fails} -body {
    write_lef no_boundary case_inv
} -match glob -result {1 {{lef.tcl: case_inv: no prBoundary in */no_boundary.gds}}}

test other-cell {a GDS without the named cell fails} -body {
    write_lef other_cell case_inv
} -match glob -result {1 {{lef.tcl: case_inv: no cell case_inv in */other_cell.gds}}}

test missing-cdl {a missing netlist fails} -body {
    file copy -force [file join $work good.gds] [file join $work missing_cdl.gds]
    write_lef missing_cdl case_inv [file join $cases nothing_here.cdl]
} -match glob -result {1 {{lef.tcl: case_inv: no netlist */nothing_here.cdl}}}

test no-pininfo {a netlist with no PININFO for a port fails} -body {
    file copy -force [file join $work good.gds] [file join $work no_pininfo.gds]
    write_lef no_pininfo case_inv [file join $cases no_pininfo.cdl]
} -match glob -result {1 {{lef.tcl: case_inv: port A has no PININFO direction in */no_pininfo.cdl}}}

test supply-direction {a supply that the netlist calls an input fails} -body {
    file copy -force [file join $work good.gds] [file join $work supply_input.gds]
    write_lef supply_input case_inv [file join $cases supply_input.cdl]
} -match glob -result {1 {{lef.tcl: case_inv: supply VDD is not bidirectional in */supply_input.cdl}}}

cleanupTests
