source [file join [file dirname [file normalize [info script]]] template.tcl]

# ROW METALS
# Every layer gets tracks in both directions, as the detailed router needs,
# and the two grids cross on the Via1 landings of the cell pins.
foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer \
        -x_offset $template(m2_offset) -x_pitch $template(m2_pitch) \
        -y_offset $template(m1_offset) -y_pitch $template(m1_pitch)
}

# UPPER METALS
# These take the pitches of the ORFS ihp-sg13g2 platform.
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
