package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block compare_slice.tcl]
set cases [file join $root tests cases block]

proc rounded {figures} {
    lmap {key value} $figures {format "%s %.3f" $key $value}
}

# OUR FLOW
# 2 rows of 3.36 um and 10 sites of 0.48 um make 32.256 um2, the last wire
# length counts, and the steps took 1.5 and 2.5 s.
test ours-figures {our flow's log gives core, cells, the last wire length and the steps' time} -body {
    rounded [ours [file join $cases ours flow.log]]
} -result {{core 32.256} {cells 20.000} {placed 22.500} {wire 90.000} {seconds 4.000}}

test ours-unrouted {a log that does not end with a routed block fails} -body {
    ours [file join $cases ours flow_unrouted.log]
} -returnCodes error -match glob -result {*does not end with a routed block}

test ours-missing {a missing log fails} -body {
    ours [file join $cases ours none.log]
} -returnCodes error -match glob -result {cannot read *none.log}

# ORFS
test kit-figures {ORFS's logs give core, cells, the last wire length and the stages' time} -body {
    rounded [kit [file join $cases kit]]
} -result {{core 40.000} {cells 30.000} {placed 35.000} {wire 110.000} {seconds 63.500}}

test kit-no-core {a floorplan log without the core area fails} -body {
    kit [file join $cases kit_no_core]
} -returnCodes error -match glob -result {*2_1_floorplan.log has no core area}

test kit-violations {a route that ends with violations fails} -body {
    kit [file join $cases kit_violations]
} -returnCodes error -match glob -result {the route in *kit_violations ends with 3 violations}

test metric-last-key {a metric that closes its object is read} -body {
    metric [file join $cases metrics last_key.json] detailedroute__route__drc_errors
} -result 0

test metric-garbled {a metric that is no number fails} -body {
    metric [file join $cases metrics garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*garbled.json has no detailedroute__route__drc_errors}

test row-ratio {a row gives cells over core} -body {
    row flow 70% [dict create core 40.0 cells 30.0 placed 35.0 wire 110 seconds 63.5]
} -result {| flow | 70% | 40.0 | 30.0 | 0.750 | 35.0 | 110 | 64 |}

test arguments-garbled {arguments that are not in threes fail} -body {
    compare_main {ours mfab_slice_70}
} -returnCodes error -match glob -result {usage:*}

test flow-unknown {a run of neither flow fails} -body {
    compare_main {nokit u70 70%}
} -returnCodes error -result {a run is ours or kit, not 'nokit'}

cleanupTests
