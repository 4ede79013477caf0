# FLOORPLAN OF MFAB_SLICE AT 74% UTILISATION
set block(top)          mfab_slice
set block(netlist)      block/mfab_slice.v
set block(utilisation)  0.74
set block(aspect_ratio) 1.0
set block(density)      0.85
