* mfab_mmff_1 with MB lost from its ports
.subckt mfab_mmff_1 D CLK MA Q VDD
+ VSS
X0 Q D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
