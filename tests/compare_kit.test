package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/compare_kit
set scratch build/tests/compare_kit
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# HAND FIGURES
# mfab_tt.lib is our tt Liberty as characterised at commit 63cf3c1, frozen here.
# At a slew and load on a table point the report is the table entry itself:
#   sg13g2_dfrbp_1 at 0.0186 ns, 0.001 pF (first row, first column):
#     CLK to Q rise 0.189861, fall 0.172332; setup D rise 0.112479, fall 0.114924
#   mfab_mmff_1 at 0.025 ns, 0.002 pF (second row, second column):
#     rising edge CLK to Q rise 0.294141, fall 0.278402
#     falling edge CLK to Q rise 0.42674, fall 0.411387
#   mfab_mmff_1 setup at 0.02 ns on D and CLK (first row, first column):
#     rising edge D rise -0.183125, fall -0.111875
#     falling edge D rise -0.323125, fall -0.2575
# OpenSTA keeps single precision, so -0.2575 is held as -0.25749999 and
# prints as -257.

# HELPERS
proc compare {settings} {
    global cases scratch kit
    set values [dict create \
        CORNER tt \
        OUR_LIBERTY $cases/mfab_tt.lib \
        KIT_LIBERTY $kit \
        SLEW 0.0186 \
        LOAD 0.001 \
        OUT $scratch/out.md]
    set values [dict merge $values $settings]
    file delete [dict get $values OUT]
    set command [list env]
    dict for {name value} $values {
        if {$value ne "unset"} {
            lappend command $name=$value
        }
    }
    set status [catch {exec {*}$command sta -no_init -exit char/compare_kit.tcl 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    # the line number OpenSTA gives is that of the enclosing command
    set errors [lmap line [lsearch -all -inline -glob [split $output \n] {Error*}] {
        regsub {^Error: compare_kit\.tcl, \d+ } $line {}
    }]
    set rows {}
    if {[file exists [dict get $values OUT]]} {
        set channel [open [dict get $values OUT] r]
        set rows [lsearch -all -inline -glob [split [read $channel] \n] {|*}]
        close $channel
    }
    return [list $status $errors $rows]
}

# The rows under the edge heading EDGE, each as {label ours kit}.
proc figures {rows edge} {
    set start [lsearch -glob $rows "| \\*\\*$edge CLK edge*"]
    if {$start < 0} {
        error "no $edge edge heading in '[join $rows {; }]'"
    }
    set result {}
    foreach row [lrange $rows [expr {$start + 1}] [expr {$start + 6}]] {
        lassign [lmap cell [split [string trim $row |] |] {string trim $cell}] label ours kit
        lappend result [list $label $ours $kit]
    }
    return $result
}

# FIGURES
test kit-at-table-point {the kit's figures at a table point are its table entries} -body {
    lassign [compare {}] status errors rows
    list $status $errors [lmap row [lrange [figures $rows rising] 0 3] {lreplace $row 1 1}]
} -result {0 {} {{{CLK to Q rise} 190} {{CLK to Q fall} 172} {{setup, D rise} 112} {{setup, D fall} 115}}}

test kit-no-falling-capture {the kit's flop has no falling-edge figures} -body {
    lsort -unique [lmap row [figures [lindex [compare {}] 2] falling] {lindex $row 2}]
} -result {{no capture}}

test ours-clock-to-q-both-edges {our CLK to Q at a table point, on each edge with its mode} -body {
    set rows [lindex [compare {SLEW 0.025 LOAD 0.002}] 2]
    lmap edge {rising falling} {lmap row [lrange [figures $rows $edge] 0 1] {lrange $row 0 1}}
} -result {{{{CLK to Q rise} 294} {{CLK to Q fall} 278}} {{{CLK to Q rise} 427} {{CLK to Q fall} 411}}}

test ours-setup-both-edges {our setup at a table point, on each edge with its mode} -body {
    set rows [lindex [compare {SLEW 0.02}] 2]
    lmap edge {rising falling} {lmap row [lrange [figures $rows $edge] 2 3] {lrange $row 0 1}}
} -result {{{{setup, D rise} -183} {{setup, D fall} -112}} {{{setup, D rise} -323} {{setup, D fall} -257}}}

test area {the area row holds both cells' areas} -body {
    lsearch -inline -glob [lindex [compare {}] 2] {| area *}
} -result {| area | 45.16 | 52.62 |}

proc note {settings} {
    global scratch
    compare $settings
    set channel [open $scratch/out.md r]
    set text [read $channel]
    close $channel
    return [regexp {setup is negative} $text]
}

test setup-note {the negative setup note stands while every setup is negative} -body {
    note {SLEW 0.02}
} -result 1

test setup-note-positive {the note is left out once a setup is positive, at 0.6 ns} -body {
    note {SLEW 0.6}
} -result 0

# INPUTS
test no-corner {a missing CORNER fails} -body {
    lrange [compare {CORNER unset}] 0 1
} -result {1 {{CORNER is not set}}}

test slew-zero {a slew of zero, just past the limit, fails} -body {
    lrange [compare {SLEW 0}] 0 1
} -result {1 {{SLEW is '0', not a positive number}}}

test load-garbled {a load that is not a number fails} -body {
    lrange [compare {LOAD 1pF}] 0 1
} -result {1 {{LOAD is '1pF', not a positive number}}}

test corner-count {two corners with one library each fail} -body {
    lrange [compare {CORNER {tt ss}}] 0 1
} -result {1 {{CORNER, OUR_LIBERTY and KIT_LIBERTY must give one entry a corner}}}

test corner-twice {a corner named twice fails} -body {
    global cases kit
    lrange [compare [list CORNER {tt tt} OUR_LIBERTY "$cases/mfab_tt.lib $cases/mfab_tt.lib" KIT_LIBERTY "$kit $kit"]] 0 1
} -result {1 {{CORNER lists a corner twice: tt tt}}}

test missing-liberty {a Liberty that is not there fails} -body {
    global cases
    lindex [compare [list OUR_LIBERTY $cases/none.lib]] 0
} -result 1

test truncated-liberty {a Liberty cut short fails and writes nothing} -body {
    global cases scratch
    set channel [open $cases/mfab_tt.lib r]
    set text [read $channel 12000]
    close $channel
    set channel [open $scratch/truncated.lib w]
    puts -nonewline $channel $text
    close $channel
    lreplace [compare [list OUR_LIBERTY $scratch/truncated.lib]] 1 1
} -result {1 {}}

test no-our-cell {a Liberty without mfab_mmff_1 fails} -body {
    global kit
    lrange [compare [list OUR_LIBERTY $kit]] 0 1
} -result {1 {{ours is not linked to a library cell}}}

test no-mode-conditions {our Liberty without its when conditions fails} -body {
    global cases scratch
    set channel [open $cases/mfab_tt.lib r]
    set text [regsub -all -line {^\s*when : .*$} [read $channel] {}]
    close $channel
    set channel [open $scratch/no_when.lib w]
    puts $channel $text
    close $channel
    lrange [compare [list OUR_LIBERTY $scratch/no_when.lib]] 0 1
} -result {1 {{with MA 0 MB 1, ours has arcs enabled from CLK 'fall rise', not 'rise'}}}

cleanupTests
