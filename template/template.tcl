# ROW TEMPLATE (um)
set template(height)          3.36
set template(site)            mfab_site
set template(site_width)      0.48
set template(m1_pitch)        0.42
set template(m1_offset)       0.0
set template(m2_pitch)        0.48
set template(m2_offset)       0.24
set template(rail_width)      0.30
set template(pin_tracks)      {2 3 4 5 6}
set template(tap_cell)        mfab_tap
set template(fill_cells)      {mfab_fill_1}
set template(tap_distance)    18
