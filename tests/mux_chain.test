package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char mux_chain.tcl]
set scratch [file join $root build tests mux_chain]
file delete -force $scratch
file mkdir $scratch

# A hand-drawn chain at 1.2 V: node k crosses half way 100 ps after node
# k - 1 on the rise at 0.2 ns and 80 ps after it on the fall at 2.2 ns. Each
# supply leaks 1 nA and draws 10 uA more for 0.5 ns after each edge of its
# stage, 5 fC or 6 fJ a transition over the leakage.
proc chain_wave {} {
    global scratch
    set path [file join $scratch wave.txt]
    set channel [open $path w]
    set header {time v(a0_1) v(a0_2) v(a0_3) v(a0_4) v(a0_5) v(y_5)}
    foreach k {1 2 3 4 5} {
        lappend header i(vvdd_$k)
    }
    puts $channel [join $header " "]
    for {set n 0} {$n <= 4210} {incr n} {
        set time [expr {$n * 1e-12}]
        set row [list $time]
        foreach k {1 2 3 4 5 6} {
            set up [expr {0.2e-9 + ($k - 1) * 100e-12}]
            set down [expr {2.2e-9 + ($k - 1) * 80e-12}]
            set level [expr {$time < $up - 10e-12 ? 0.0 : ($time < $up + 10e-12 ? 1.2 * ($time - $up + 10e-12) / 20e-12 : 1.2)}]
            if {$time >= $down - 10e-12} {
                set level [expr {$time < $down + 10e-12 ? 1.2 - 1.2 * ($time - $down + 10e-12) / 20e-12 : 0.0}]
            }
            lappend row $level
        }
        foreach k {1 2 3 4 5} {
            set up [expr {0.2e-9 + ($k - 1) * 100e-12}]
            set down [expr {2.2e-9 + ($k - 1) * 80e-12}]
            set current -1e-9
            if {($time >= $up && $time < $up + 0.5e-9) || ($time >= $down && $time < $down + 0.5e-9)} {
                set current [expr {$current - 10e-6}]
            }
            lappend row $current
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected)}
}

test chain-figures {the timed stages give the hand-drawn delays and energies} -body {
    set result [chain::figures [measure::read_wave [chain_wave]] 1.2 {0.2e-9 2.2e-9 4.2e-9}]
    list [near [dict get $result rise delay] 100e-12] [near [dict get $result fall delay] 80e-12] \
        [near [dict get $result rise energy] 6e-15] [near [dict get $result fall energy] 6e-15]
} -result {1 1 1 1}

test chain-unknown-cell {a cell without chain pins fails} -body {
    chain::deck [file join $scratch unknown] mfab_inv_1 [file join $root tests cases char nokit_inverter.spice] tt 50e-12
} -returnCodes error -result {no chain pins for mfab_inv_1}

test chain-missing-netlist {a netlist that does not exist fails} -body {
    chain::main [list -cell mfab_rmux4_1 -netlist [file join $scratch none.spice] -corner tt -slew 0.06 -work $scratch]
} -returnCodes error -match glob -result {no netlist *none.spice}

test chain-unknown-corner {a corner the table does not hold fails} -body {
    chain::main [list -cell mfab_rmux4_1 -netlist [file join $root tests cases mux_fight switch_mux.spice] \
        -corner nokit -slew 0.06 -work $scratch]
} -returnCodes error -result {no corner nokit in the corner table}

cleanupTests
