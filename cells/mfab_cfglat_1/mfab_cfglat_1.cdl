* mfab_cfglat_1 netlisted by xschem 3.4.7 from cells/mfab_cfglat_1/mfab_cfglat_1.sch (make cdl)
.subckt mfab_cfglat_1 D G Q QN VDD VSS
*.PININFO D:I G:I Q:O QN:O VDD:B VSS:B
XMP_GN g_n G VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_GN g_n G VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN_PASS D G store VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_PASS D g_n store VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMP_FBA hold_p store_n VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP_FBB store G hold_p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_FBB store g_n hold_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN_FBA hold_n store_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_FWD store_n store VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_FWD store_n store VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_Q Q store_n VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
XMN_Q Q store_n VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP_QN QN store VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
XMN_QN QN store VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
.ends
