* mfab_fill_1 netlisted by xschem 3.4.7 from cells/mfab_fill_1/mfab_fill_1.sch (make cdl)
.subckt mfab_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends
