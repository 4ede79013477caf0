* inverter whose PMOS gives its width twice
.subckt mfab_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u w=2u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
.ends
.end
