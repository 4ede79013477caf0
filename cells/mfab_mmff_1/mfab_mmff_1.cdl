* mfab_mmff_1 netlisted by xschem 3.4.7 from cells/mfab_mmff_1/mfab_mmff_1.sch (make cdl)
.subckt mfab_mmff_1 D CLK MA MB Q VDD VSS
*.PININFO D:I CLK:I MA:I MB:I Q:O VDD:B VSS:B
XMP_CKB ckb CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_CKB ckb CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_CK ck ckb VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
XMN_CK ck ckb VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMP_CKBD ckbd ck VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
XMN_CKBD ckbd ck VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMP_CKD ckd ckbd VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_CKD ckd ckbd VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_MA ma_n MA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_MA ma_n MA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_MASINK ma_sink ma_n VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_MASINK ma_sink ma_n VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMP_MB mb_n MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_MB mb_n MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_MBSINK mb_sink mb_n VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_MBSINK mb_sink mb_n VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMP1 pulse_n CLK VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
XMN1 pulse_n CLK rise_mid VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN2 rise_mid ckbd ma_sink VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMP2 pulse_n ckb VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
XMN3 pulse_n ckb fall_mid VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN4 fall_mid ckd mb_sink VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMP_P p pulse_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_P p pulse_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_PB pb p VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_PB pb p VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN_PASS D p store VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_PASS D pb store VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP_FWD store_n store VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN_FWD store_n store VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP_HOLDA hold_p store_n VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
XMP_HOLDB store p hold_p VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
XMN_HOLDB store pb hold_n VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMN_HOLDA hold_n store_n VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMP_Q Q store_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_Q Q store_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
