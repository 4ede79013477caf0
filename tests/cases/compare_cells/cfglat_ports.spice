* mfab_cfglat_1 ports and its storage node with capacitors only, for the pin checks
.subckt mfab_cfglat_1 D G Q QN VDD VSS
c1 D VSS 1f
c2 G VSS 1f
c3 Q VSS 1f
c4 QN VSS 1f
c5 store VSS 1f
.ends mfab_cfglat_1
