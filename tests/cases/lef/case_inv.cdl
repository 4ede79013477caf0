* inverter ports for the LEF writer tests
.subckt case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends
.end
