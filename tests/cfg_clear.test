package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set scratch [file join $root build tests cfg_clear]
file delete -force $scratch
file mkdir $scratch
kit_environment

# WRONG POLARITIES
# The bench runs at ss on the extracted cells as written, and again with one
# latch output swapped in both copies, as a wiring against the convention
# would leave it. Each swap must fail the row that guards that pin.
proc bench_run {name {swaps {}}} {
    global root scratch
    set channel [open [file join $root benches cfg_clear.sp]]
    set deck [split [read $channel] \n]
    close $channel
    set extracted [file join $root build extracted]
    set lines [deck_header "cfg_clear $name at ss" ss [file join $extracted mfab_cfglat_1.spice]]
    lappend lines ".include \"[file join $extracted mfab_rmux4_1.spice]\"" ".include \"[file join $extracted mfab_mmff_1.spice]\""
    foreach line [lrange $deck 1 end] {
        foreach {from to} $swaps {
            set line [string map [list $from $to] $line]
        }
        lappend lines $line
        if {[string trim $line] eq ".control"} {
            lappend lines "set num_threads=1"
        }
    }
    set folder [file join $scratch $name]
    write_deck $folder $lines
    run_folders [list $folder] 1
    set channel [open [file join $folder deck.log]]
    set log [read $channel]
    close $channel
    measure::read_prints $log {cleared mux_na mux_a0 ff_holds}
}

test as-written {the bench as written passes every row at ss} -body {
    set figures [bench_run as_written]
    list [dict get $figures cleared] [expr {[dict get $figures mux_na] < 10}] [dict get $figures mux_a0] [dict get $figures ff_holds]
} -result {1 1 1 1}

test ma-on-q {MA on its latch's Q fails the flip-flop's hold} -body {
    dict get [bench_run ma_on_q {" maa_q maa " " maa maa_q " " mab_q mab " " mab mab_q "}] ff_holds
} -result 0

test mb-on-q {MB on its latch's Q fails the flip-flop's hold} -body {
    dict get [bench_run mb_on_q {" mba_q mba " " mba mba_q " " mbb_q mbb " " mbb mbb_q "}] ff_holds
} -result 0

test s0-on-q {S0 on its latch's Q fails the mux's rows} -body {
    set figures [bench_run s0_on_q {" s0a_q s0a " " s0a s0a_q " " s0b_q s0b " " s0b s0b_q "}]
    expr {[dict get $figures mux_a0] == 0 || [dict get $figures mux_na] > 10}
} -result 1

test s1-on-qn {S1 on its latch's QN fails the mux's rows} -body {
    set figures [bench_run s1_on_qn {" s1a s1a_n " " s1a_n s1a " " s1b s1b_n " " s1b_n s1b "}]
    expr {[dict get $figures mux_a0] == 0 || [dict get $figures mux_na] > 10}
} -result 1

cleanupTests
