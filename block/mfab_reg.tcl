# FLOORPLAN OF MFAB_REG
set block(top)      mfab_reg
set block(netlist)  block/mfab_reg.v
set block(rows)     4
set block(sites)    120
set block(density)  0.7
