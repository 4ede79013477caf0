package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cdl]

# HELPERS
proc cdl {name cell} {
    global root cases
    set command [list klayout -zz -rd path=[file join $cases $name] -rd cell=$cell \
        -r [file join $root tests cdl_driver.rb]]
    set status [catch {exec {*}$command 2>@1} output options]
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

proc error_of {name cell pattern} {
    lassign [cdl $name $cell] status lines
    list $status [string match "error: *$pattern" [lindex $lines 0]] [llength $lines]
}

set inverter [list \
    {subckt mfab_inv_1 A Y VDD VSS} \
    {MP sg13_lv_pmos Y A VDD VDD w=1.0600 l=0.1300 ng=1 m=1} \
    {MN sg13_lv_nmos Y A VSS VSS w=0.7000 l=0.1300 ng=1 m=1}]

# GOOD NETLISTS
test cdl-good {an xschem-style inverter gives its ports and both devices} -body {
    cdl good.cdl mfab_inv_1
} -result [list 0 $inverter]

test cdl-continuation {device lines split over continuation lines read the same} -body {
    cdl continuation.cdl mfab_inv_1
} -result [list 0 $inverter]

test cdl-units {sizes in n and u read the same} -body {
    cdl units.cdl mfab_inv_1
} -result [list 0 $inverter]

# BAD NETLISTS
test cdl-no-w {a device with no w fails} -body {
    error_of no_w.cdl mfab_inv_1 {no_w.cdl:4: XMP has no w}
} -result {1 1 1}

test cdl-garbled-line {a line that is no device fails} -body {
    error_of garbled_line.cdl mfab_inv_1 {garbled_line.cdl:5: cannot read 'Y A VSS VSS sg13_lv_nmos w=0.70u'}
} -result {1 1 1}

test cdl-garbled-parameter {a parameter with no value fails} -body {
    error_of garbled_parameter.cdl mfab_inv_1 {garbled_parameter.cdl:5: 'w' is not a parameter}
} -result {1 1 1}

test cdl-unknown-unit {an unknown unit suffix fails} -body {
    error_of unknown_unit.cdl mfab_inv_1 {unknown_unit.cdl:5: unknown unit in '0.70x'}
} -result {1 1 1}

test cdl-missing-file {a missing file fails} -body {
    error_of nothing_here.cdl mfab_inv_1 {nothing_here.cdl: no such file}
} -result {1 1 1}

test cdl-missing-subckt {a cell that the file does not hold fails} -body {
    error_of good.cdl mfab_nand2_1 {good.cdl: no subcircuit mfab_nand2_1}
} -result {1 1 1}

test cdl-leading-continuation {a continuation on the first line fails} -body {
    error_of leading_continuation.cdl mfab_inv_1 {leading_continuation.cdl:1: continuation with nothing before it}
} -result {1 1 1}

test cdl-no-ends {a subcircuit with no .ends fails} -body {
    error_of no_ends.cdl mfab_inv_1 {no_ends.cdl: subcircuit mfab_inv_1 has no .ends}
} -result {1 1 1}

# SPICE UNITS AND CONTINUATIONS
test cdl-bare-metres {a size with no unit is read as metres} -body {
    lassign [cdl bare_metres.cdl mfab_inv_1] status lines
    list $status [lindex $lines 1]
} -result {0 {MP sg13_lv_pmos Y A VDD VDD w=1.0600 l=0.1300 ng=1 m=1}}

# ngspice joins a continuation to the last line that is not a comment or blank
test cdl-comment-continuation {a continuation after a comment line belongs to the device above} -body {
    lassign [cdl comment_continuation.cdl mfab_inv_1] status lines
    list $status [lindex $lines 1]
} -result {0 {MP sg13_lv_pmos Y A VDD VDD w=1.0600 l=0.1300 ng=2 m=1}}

test cdl-decimal-fingers {a finger count with a leading zero is decimal} -body {
    lassign [cdl leading_zero.cdl mfab_inv_1] status lines
    list $status [lindex $lines 1]
} -result {0 {MP sg13_lv_pmos Y A VDD VDD w=1.0600 l=0.1300 ng=10 m=1}}

test cdl-repeated-parameter {a parameter given twice fails} -body {
    error_of repeated_parameter.cdl mfab_inv_1 {repeated_parameter.cdl:4: XMP gives w twice}
} -result {1 1 1}

test cdl-repeated-subckt {a cell given twice fails} -body {
    error_of repeated_subckt.cdl mfab_inv_1 {repeated_subckt.cdl:8: subcircuit mfab_inv_1 given twice}
} -result {1 1 1}

cleanupTests
