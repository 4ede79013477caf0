package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block_delay]
set block [file join $root build block mfab_chain]
set netlist_path [file join $root build extracted mfab_inv_1.spice]
set scratch [file join $root build tests block_delay]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests block_delay.tcl]

# HELPERS
proc case {name} {
    global cases
    return [file join $cases $name]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# Each corner is simulated once, on its first use; a failure fails every
# test that asks for it.
proc corner_result {corner} {
    global results block netlist_path scratch
    if {![info exists results($corner)]} {
        set status [catch {block_delay $corner [file join $block $corner.sta] [file join $block mfab_chain.v] \
            [file join $block mfab_chain.spef] $netlist_path [file join $scratch $corner]} value]
        set results($corner) [list $status $value]
    }
    lassign $results($corner) status value
    if {$status} {
        error $value
    }
    return $value
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# COMPARISON LIMIT
test agrees-sta-larger-inside {a simulation 9.9% below the STA agrees} -body {
    agrees 2.0e-9 1.802e-9
} -result 1

test agrees-sta-larger-outside {a simulation 10.1% below the STA does not agree} -body {
    agrees 2.0e-9 1.798e-9
} -result 0

test agrees-sim-larger-inside {a simulation 9.9% above the STA agrees} -body {
    agrees 2.0e-9 2.198e-9
} -result 1

test agrees-sim-larger-outside {a simulation 10.1% above the STA does not agree} -body {
    agrees 2.0e-9 2.202e-9
} -result 0

test agrees-not-a-delay {a figure that is no positive number fails} -body {
    list [catch {agrees 2.0e-9 {}} first] $first [catch {agrees 0 2.0e-9} second] $second
} -result {1 {'' is not a positive delay} 1 {'0' is not a positive delay}}

# STA REPORT
test report-worst {the period is read from the worst line} -body {
    near [sta_period [case report.sta]] 1.633e-9
} -result 1

test report-missing {a missing report fails} -body {
    sta_period [case none.sta]
} -returnCodes error -match glob -result {there is no STA report *none.sta}

test report-no-worst {a report cut before its worst line fails} -body {
    sta_period [case no_worst.sta]
} -returnCodes error -match glob -result {the STA report *no_worst.sta has no worst line}

test report-garbled {a worst line with a garbled period fails} -body {
    sta_period [case garbled.sta]
} -returnCodes error -match glob -result {the STA report *garbled.sta has an unreadable worst line 'worst all 1.63O0 ns toggle 0.612 GHz'}

test report-two-worst {a report with two worst lines fails} -body {
    sta_period [case two_worst.sta]
} -returnCodes error -match glob -result {the STA report *two_worst.sta has 2 worst lines}

# CHAIN NETLIST
test chain-two {a chain of two inverters gives its three nets in order} -body {
    chain_nets [case two.v] in out
} -result {in n1 out}

test chain-routed {the routed block is one chain of 64 inverters, so out is in phase with in} -body {
    set nets [chain_nets [file join $block mfab_chain.v] in out]
    list [expr {[llength $nets] - 1}] [lindex $nets 0] [lindex $nets 1] [lindex $nets end-1] [lindex $nets end]
} -result {64 in n1 n63 out}

test chain-missing {a missing netlist fails} -body {
    chain_nets [case none.v] in out
} -returnCodes error -match glob -result {there is no netlist *none.v}

test chain-broken {a chain with an inverter missing fails} -body {
    chain_nets [case broken.v] in out
} -returnCodes error -match glob -result {*broken.v: the chain from in stops at net n1}

test chain-off {an inverter off the chain fails} -body {
    chain_nets [case off_chain.v] in out
} -returnCodes error -match glob -result {*off_chain.v: 1 of 3 instances lie off the chain from in to out}

test chain-garbled {an instance with a garbled connection fails} -body {
    chain_nets [case garbled_instance.v] in out
} -returnCodes error -match glob -result {*garbled_instance.v: instance inverter1 does not connect A and Y alone}

test chain-other-cell {an instance of another cell fails} -body {
    chain_nets [case other_cell.v] in out
} -returnCodes error -match glob -result {*other_cell.v: instance buffer1 is a mfab_buf_1, not a mfab_inv_1}

test chain-unreadable {an instance without its parentheses fails} -body {
    chain_nets [case no_parenthesis.v] in out
} -returnCodes error -match glob -result {*no_parenthesis.v: unreadable statement 'mfab_inv_1 inverter1 .A(n1), .Y(out)'}

# PARASITICS
test spef-sums {ground and coupling entries add up per net, in femtofarads} -body {
    set capacitances [spef_capacitances [case two.spef] {in n1 out}]
    list [near [dict get $capacitances in] 1.5e-15] [near [dict get $capacitances n1] 2.75e-15] \
        [near [dict get $capacitances out] 3.0e-15]
} -result {1 1 1}

test spef-routed-totals {the sums for the routed block match the totals of its *D_NET lines} -body {
    set spef [file join $block mfab_chain.spef]
    set nets [chain_nets [file join $block mfab_chain.v] in out]
    set capacitances [spef_capacitances $spef $nets]
    set names [dict create]
    foreach line [split [read_text $spef] \n] {
        if {[regexp {^(\*\d+) (\S+)$} $line -> key name]} {
            dict set names $key $name
        }
    }
    set misses {}
    foreach {- key total} [regexp -all -inline -line {^\*D_NET (\S+) (\S+)$} [read_text $spef]] {
        set net [dict get $names $key]
        if {$net in $nets && abs([dict get $capacitances $net] - $total * 1e-12) > 1e-5 * $total * 1e-12} {
            lappend misses $net
        }
    }
    list [dict size $capacitances] $misses
} -result {65 {}}

test spef-missing {a missing SPEF fails} -body {
    spef_capacitances [case none.spef] {in n1 out}
} -returnCodes error -match glob -result {there is no SPEF *none.spef}

test spef-absent-net {a SPEF without a net of the chain fails} -body {
    spef_capacitances [case absent_net.spef] {in n1 out}
} -returnCodes error -match glob -result {*absent_net.spef has no \*D_NET for net n1 of the chain}

test spef-garbled {a garbled *CAP value fails} -body {
    spef_capacitances [case garbled_cap.spef] {in n1 out}
} -returnCodes error -match glob -result {*garbled_cap.spef line 36: unreadable \*CAP entry '2 \*5:A 0.O5'}

test spef-no-unit {a SPEF without *C_UNIT fails} -body {
    spef_capacitances [case no_unit.spef] {in n1 out}
} -returnCodes error -match glob -result {*no_unit.spef has no \*C_UNIT}

test spef-truncated {a SPEF cut inside a *D_NET fails} -body {
    spef_capacitances [case truncated.spef] {in n1 out}
} -returnCodes error -match glob -result {*truncated.spef ends inside \*D_NET out}

test spef-unknown-unit {a *C_UNIT other than PF or FF fails} -body {
    spef_capacitances [case unknown_unit.spef] {in n1 out}
} -returnCodes error -match glob -result {*unknown_unit.spef line 4: unreadable capacitance unit '\*C_UNIT 1 NF'}

test spef-second-net {a net with two *D_NET sections fails} -body {
    spef_capacitances [case second_net.spef] {in n1 out}
} -returnCodes error -match glob -result {*second_net.spef line 30: a second \*D_NET for net in}

test spef-no-end {a *D_NET that begins before the last one's *END fails} -body {
    spef_capacitances [case no_end.spef] {in n1 out}
} -returnCodes error -match glob -result {*no_end.spef line 29: \*D_NET inside \*D_NET in}

# DECK
test deck-lines {the deck has the characteriser's header, one instance a stage and a grounded load a net} -body {
    set folder [file join $scratch deck]
    chain_deck $folder ss $netlist_path {in n1 out} [spef_capacitances [case two.spef] {in n1 out}]
    set lines [split [read_text [file join $folder deck.sp]] \n]
    set header [deck_header "mfab_inv_1 chain of 2 at ss" ss $netlist_path]
    list [expr {[lrange $lines 0 [llength $header]-1] eq $header}] \
        [lsearch -all -inline -regexp $lines {^(x|c_)}] [file exists [file join $folder .spiceinit]]
} -result {1 {{x1 in n1 VDD VSS mfab_inv_1} {x2 n1 out VDD VSS mfab_inv_1} {c_in in 0 1.5e-15} {c_n1 n1 0 2.75e-15} {c_out out 0 3e-15}} 1}

# MISSING INPUTS
# The block's comparison stops on these before any simulation.
test compare-no-report {a missing STA report fails the comparison} -body {
    block_delay tt [case none.sta] [case two.v] [case two.spef] $netlist_path [file join $scratch inputs]
} -returnCodes error -match glob -result {there is no STA report *none.sta}

test compare-garbled-report {a garbled STA report fails the comparison} -body {
    block_delay tt [case garbled.sta] [case two.v] [case two.spef] $netlist_path [file join $scratch inputs]
} -returnCodes error -match glob -result {the STA report *garbled.sta has an unreadable worst line*}

test compare-no-spef {a missing SPEF fails the comparison} -body {
    block_delay tt [case report.sta] [case two.v] [case none.spef] $netlist_path [file join $scratch inputs]
} -returnCodes error -match glob -result {there is no SPEF *none.spef}

test compare-absent-net {a SPEF without a net of the chain fails the comparison} -body {
    block_delay tt [case report.sta] [case two.v] [case absent_net.spef] $netlist_path [file join $scratch inputs]
} -returnCodes error -match glob -result {*absent_net.spef has no \*D_NET for net n1 of the chain}

test compare-corner {a corner that the corner table lacks fails the comparison} -body {
    block_delay hot [case report.sta] [case two.v] [case two.spef] $netlist_path [file join $scratch inputs]
} -returnCodes error -result {no corner hot in the corner table}

# BLOCK
foreach corner {tt ss} {
    test delay-$corner "the slower simulated edge of mfab_chain at $corner is within 10% of the STA period" -body {
        set result [corner_result $corner]
        puts [figures $corner $result]
        agrees [dict get $result sta] [dict get $result simulated]
    } -result 1

    test sense-$corner "the output of mfab_chain follows the input at $corner" -body {
        set result [corner_result $corner]
        list [dict get $result rise direction] [dict get $result fall direction]
    } -result {rise fall}
}

cleanupTests
