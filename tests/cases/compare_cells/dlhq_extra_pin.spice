* sg13g2_dlhq_1 with a reset pin that the comparison does not drive
.subckt sg13g2_dlhq_1 Q D GATE RESET_B VDD VSS
c1 D VSS 1f
c2 GATE VSS 1f
c3 Q VSS 1f
c4 RESET_B VSS 1f
.ends sg13g2_dlhq_1
