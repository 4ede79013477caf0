source [file join $::env(ROOT) template template.tcl]
source [file join $::env(ROOT) block settings.tcl]
set template_values [array get template]
source [file join $::env(ROOT) $::env(BLOCK_CONFIG)]
set kit [file join $::env(PDK_ROOT) $::env(PDK)]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set out $::env(OUT)
file mkdir $out

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[catch {check_block_settings $::env(BLOCK_CONFIG) [array get block] [array names template]} message]} {
    fail $message
}
foreach key [lsort -unique [concat [array names template] [dict keys $template_values]]] {
    if {![info exists template($key)] || ![dict exists $template_values $key]
            || [dict get $template_values $key] ne $template($key)} {
        fail "$::env(BLOCK_CONFIG): the row template's $key holds for every block and cannot be set per block"
    }
}
# Outputs take the floorplan file's name, so one netlist can run at several
# settings.
set name [file rootname [file tail $::env(BLOCK_CONFIG)]]

# Area in um2 of every instance in the block.
proc instance_area {} {
    set area 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
    return $area
}

# Every error stops the run, so a half-built block is never written. Each
# step prints its time.
proc step {label args} {
    puts "flow: $label"
    set start [clock milliseconds]
    if {[catch {uplevel 1 $args} result]} {
        fail "$label: $result"
    }
    puts [format "flow: %s took %.1f s" $label [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $result
}

# DESIGN
step "read the technology" read_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
step "read the site" read_lef [file join $::env(ROOT) template mfab_site.lef]
foreach lef $::env(CELL_LEFS) {
    step "read [file tail $lef]" read_lef $lef
}
step "read the Liberty" read_liberty $::env(LIBERTY)
step "read the netlist" read_verilog [file join $::env(ROOT) $block(netlist)]
step "link" link_design $block(top)

# FLOORPLAN
# The core starts on a whole site and a whole row, so every cell pin lands
# on the crossing of the Metal1 and Metal2 tracks. A block given by
# utilisation and aspect ratio takes the cell area over the utilisation,
# rounded up to whole rows and sites, before taps.
set cell_area [instance_area]
if {[info exists block(utilisation)]} {
    set core_area [expr {$cell_area / $block(utilisation)}]
    set block(rows) [expr {max(1, int(ceil(sqrt($core_area * $block(aspect_ratio)) / $template(height))))}]
    set block(sites) [expr {int(ceil($core_area / ($block(rows) * $template(height)) / $template(site_width)))}]
}
set margin_x [expr {6 * $template(site_width)}]
set margin_y $template(height)
if {[info exists block(margin)]} {
    set margin_x [expr {ceil($block(margin) / $template(site_width) - 1e-9) * $template(site_width)}]
    set margin_y [expr {ceil($block(margin) / $template(height) - 1e-9) * $template(height)}]
}
set core_width [expr {$block(sites) * $template(site_width)}]
set core_height [expr {$block(rows) * $template(height)}]
set utilisation [expr {$cell_area / ($core_width * $core_height)}]
puts [format "flow: %s core of %d rows of %d sites, %.1f um2 of cells, utilisation %.3f before taps, density %s" \
    $name $block(rows) $block(sites) $cell_area $utilisation $block(density)]
set die [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]]
set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
step "floorplan" initialize_floorplan -die_area $die -core_area $core -site $template(site)
step "tracks" source [file join $::env(ROOT) template make_tracks.tcl]
step "pins" place_pins -hor_layers Metal3 -ver_layers Metal2

# TAPS
# mfab_tap is tap and end cap, so every row starts and ends with a tie.
step "taps" tapcell -tapcell_master $template(tap_cell) -endcap_master $template(tap_cell) \
    -distance $template(tap_distance)

# POWER
# Straps stay on Metal4, because a Metal2 or Metal3 strap over a row can
# cover the only landing column of a small cell's pin.
step "supply nets" eval {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
    add_pdn_stripe -grid grid -layer Metal1 -width $template(rail_width) -followpins
    add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -spacing 0.84 -pitch 20.16 -offset 4.8
    add_pdn_connect -grid grid -layers {Metal1 Metal4}
    pdngen
}

# PLACEMENT
set placed_area [instance_area]
set at [format "at utilisation %.3f before taps and %.3f with them, and density %s" \
    $utilisation [expr {$placed_area / ($core_width * $core_height)}] $block(density)]
puts [format "flow: %s places %.1f um2 of cells and taps" $name $placed_area]
step "global placement $at" global_placement -density $block(density) -skip_io
step "detailed placement $at" detailed_placement
step "placement check" check_placement -verbose

# ROUTING
source [file join $platform setRC.tcl]
step "routing layers" set_routing_layers -signal Metal2-Metal5
# The verbose report ends with the overflow, which block/overflow.tcl reads
# from the log.
step "global route" global_route -verbose
step "detailed route" detailed_route -or_seed 1 -output_drc [file join $out route_drc.rpt]
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "the detailed route ends with $violations violations, see [file join $out route_drc.rpt]"
}

# FILL
step "fill" filler_placement $template(fill_cells)
step "fill check" check_placement -verbose

# VIEWS
step "database" write_db [file join $out $name.odb]
step "DEF" write_def [file join $out $name.def]
step "netlist" write_verilog -remove_cells [list $template(tap_cell) {*}$template(fill_cells)] \
    [file join $out $name.v]

# PARASITICS
step "extraction" eval {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
}
step "SPEF" write_spef [file join $out $name.spef]
puts "flow: $name ($block(top)) placed and routed in [file normalize $out]"
