* inverter for the CDL reader tests
.subckt mfab_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1060n l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=700n l=130n ng=1 m=1
.ends
.end
