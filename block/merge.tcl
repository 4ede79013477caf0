proc fail {message} {
    puts stderr "merge.tcl: $message"
    exit 1
}

proc main {} {
    global env

    # INPUTS
    foreach name {TOP DEF GDS CELL_GDS TECH_LEF} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach path [list $env(TECH_LEF) $env(DEF) {*}$env(CELL_GDS)] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }

    # CELLS
    # Read-only cells are written back exactly as drawn, so Magic neither
    # regenerates implants nor merges wells.
    gds readonly true
    gds rescale false
    foreach path $env(CELL_GDS) {
        gds read $path
    }

    # ROUTED BLOCK
    # The technology LEF brings the fixed vias that the router used.
    lef read $env(TECH_LEF)
    def read $env(DEF)
    if {$env(TOP) ni [cellname list allcells]} {
        fail "no cell $env(TOP) after reading $env(DEF)"
    }
    load $env(TOP)

    # WRITE
    file delete -force $env(GDS)
    gds write $env(GDS)
    if {![file exists $env(GDS)] || [file size $env(GDS)] == 0} {
        fail "Magic wrote no GDS to $env(GDS)"
    }
}

if {[catch main message]} {
    fail $message
}
exit 0
