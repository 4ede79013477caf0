package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests block_flow]
file delete -force $scratch
file mkdir $scratch

# The flow on a floorplan file of tests/cases/block, with the built views.
proc flow {name} {
    global root scratch env
    set out [file join $scratch $name]
    file mkdir $out
    set lefs [lmap cell {mfab_inv_1 mfab_tap mfab_fill_1 mfab_mmff_1 mfab_cfglat_1 mfab_rmux4_1} {file join $root build lef $cell.lef}]
    set settings [list ROOT=$root FLOW_HOME=[expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}] \
        BLOCK_CONFIG=tests/cases/block/$name.tcl OUT=$out CELL_LEFS=$lefs LIBERTY=[file join $root build lib mfab_tt.lib]]
    set failed [catch {exec env {*}$settings openroad -exit -no_init [file join $root block flow.tcl] 2>@1} output]
    set channel [open [file join $out flow.log] w]
    puts $channel $output
    close $channel
    return [list $failed $output $out]
}

test placement-failure {a placement that fails names the utilisation and density it ran with} -body {
    lassign [flow chain_full] failed output
    list $failed [regexp {flow: global placement at utilisation [0-9.]+ before taps and [0-9.]+ with them, and density 1: } $output]
} -result {1 1}

test by-utilisation {a block given by utilisation routes under its floorplan file's name, with its core and overflow printed} -body {
    lassign [flow chain_by_utilisation] failed output out
    list $failed [file exists [file join $out chain_by_utilisation.odb]] [file exists [file join $out mfab_chain.odb]] \
        [regexp {flow: chain_by_utilisation core of \d+ rows of \d+ sites} $output] \
        [regexp {flow: detailed route took [0-9.]+ s} $output] \
        [expr {![catch {exec tclsh [file join $root block overflow.tcl] [file join $out flow.log]}]}]
} -result {0 1 0 1 1 1}

test template-set {a floorplan file that sets a value of the row template fails, saying it cannot} -body {
    lassign [flow chain_template] failed output
    list $failed [regexp {chain_template.tcl: the row template's rail_width holds for every block and cannot be set per block} $output]
} -result {1 1}

test template-unset {a floorplan file that removes a value of the row template fails} -body {
    lassign [flow chain_template_unset] failed output
    list $failed [regexp {chain_template_unset.tcl: the row template's tap_distance holds for every block} $output]
} -result {1 1}

cleanupTests
