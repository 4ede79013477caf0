* mfab_cfglat_1 with a device model that no kit holds
.subckt mfab_cfglat_1 D G Q QN VDD VSS
X0 QN D VSS VSS nokit_nmos w=0.7u l=0.13u
X1 Q QN VSS VSS nokit_nmos w=0.7u l=0.13u
.ends mfab_cfglat_1
