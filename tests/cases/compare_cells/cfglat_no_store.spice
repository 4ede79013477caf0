* mfab_cfglat_1 ports with capacitors only and no storage node
.subckt mfab_cfglat_1 D G Q QN VDD VSS
c1 D VSS 1f
c2 G VSS 1f
c3 Q VSS 1f
c4 QN VSS 1f
.ends mfab_cfglat_1
