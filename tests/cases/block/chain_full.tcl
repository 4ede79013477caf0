# FLOORPLAN OF MFAB_CHAIN WITH NO ROOM FOR ITS TAPS
set block(top)          mfab_chain
set block(netlist)      block/mfab_chain.v
set block(utilisation)  1
set block(aspect_ratio) 0.25
set block(density)      1
