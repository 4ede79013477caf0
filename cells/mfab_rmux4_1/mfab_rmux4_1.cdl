* mfab_rmux4_1 netlisted by xschem 3.4.7 from cells/mfab_rmux4_1/mfab_rmux4_1.sch (make cdl)
.subckt mfab_rmux4_1 A0 A1 A2 A3 S0 S1 S2 S3 Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I S2:I S3:I Y:O VDD:B VSS:B
XMP_SN0 s0_n S0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_SN0 s0_n S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_T0 A0 s0_n mux VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_T0 A0 S0 mux VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_SN1 s1_n S1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_SN1 s1_n S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_T1 A1 s1_n mux VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_T1 A1 S1 mux VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_SN2 s2_n S2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_SN2 s2_n S2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_T2 A2 s2_n mux VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_T2 A2 S2 mux VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_SN3 s3_n S3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_SN3 s3_n S3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_T3 A3 s3_n mux VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_T3 A3 S3 mux VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_R mux_n mux VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_R mux_n mux VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_Y Y mux_n VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
XMN_Y Y mux_n VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
.ends
