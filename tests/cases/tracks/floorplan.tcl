read_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef [file join $env(ROOT) template mfab_site.lef]
read_verilog [file join $env(ROOT) tests cases tracks empty.v]
link_design empty_top
initialize_floorplan -die_area "0 0 9.6 10.08" -core_area "0 0 9.6 10.08" -site mfab_site
source [file join $env(ROOT) template make_tracks.tcl]

# REPORT
set block [ord::get_db_block]
set scale [[[ord::get_db] getTech] getDbUnitsPerMicron]
proc microns {values scale} {
    lmap value $values {format %.2f [expr {double($value) / $scale}]}
}
foreach grid [$block getTrackGrids] {
    puts "track [[$grid getTechLayer] getName] x [microns [lrange [$grid getGridX] 0 1] $scale] y [microns [lrange [$grid getGridY] 0 1] $scale]"
}
set site [[lindex [$block getRows] 0] getSite]
puts "site [$site getName] [$site getClass] [microns [list [$site getWidth] [$site getHeight]] $scale] symmetry [$site getSymmetryX][$site getSymmetryY][$site getSymmetryR90]"
puts "rows [llength [$block getRows]]"
