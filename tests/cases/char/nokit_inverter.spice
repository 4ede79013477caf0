* mfab_inv_1 with a device model that no kit holds
.subckt mfab_inv_1 A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=0.7u l=0.13u
X1 Y A VDD VDD nokit_pmos w=1.06u l=0.13u
.ends mfab_inv_1
