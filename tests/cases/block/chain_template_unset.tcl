# FLOORPLAN OF MFAB_CHAIN THAT REMOVES A VALUE OF THE ROW TEMPLATE
set block(top)      mfab_chain
set block(netlist)  block/mfab_chain.v
set block(rows)     4
set block(sites)    100
set block(density)  0.6
unset template(tap_distance)
