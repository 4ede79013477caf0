# FLOORPLAN OF MFAB_CHAIN BY UTILISATION, UNDER A NAME OF ITS OWN
set block(top)          mfab_chain
set block(netlist)      block/mfab_chain.v
set block(utilisation)  0.5
set block(aspect_ratio) 0.25
set block(density)      0.7
set block(margin)       5
