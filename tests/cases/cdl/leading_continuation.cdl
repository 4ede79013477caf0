+ w=1u
.subckt mfab_inv_1 A Y VDD VSS
.ends
