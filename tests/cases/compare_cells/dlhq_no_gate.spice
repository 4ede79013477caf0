* sg13g2_dlhq_1 with its GATE pin named G
.subckt sg13g2_dlhq_1 Q D G VDD VSS
c1 D VSS 1f
c2 G VSS 1f
c3 Q VSS 1f
.ends sg13g2_dlhq_1
