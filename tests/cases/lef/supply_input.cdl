* inverter ports with VDD as an input
.subckt case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:I VSS:B
.ends
.end
