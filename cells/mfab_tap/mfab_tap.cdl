* mfab_tap netlisted by xschem 3.4.7 from cells/mfab_tap/mfab_tap.sch (make cdl)
.subckt mfab_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends
