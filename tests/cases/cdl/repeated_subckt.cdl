* the same inverter twice
.subckt mfab_inv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
.ends
.subckt mfab_inv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
.end
