* inverter ports with no direction for A
.subckt case_inv A Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
.ends
.end
