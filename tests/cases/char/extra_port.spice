* mfab_inv_1 with a port that the cell table does not know
.subckt mfab_inv_1 A Y VDD VSS VNW
X0 Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u
X1 Y A VDD VNW sg13_lv_pmos w=1.06u l=0.13u
.ends mfab_inv_1
