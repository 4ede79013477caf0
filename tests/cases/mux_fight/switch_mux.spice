* mfab_rmux4_1 as four ideal switches of 1 kOhm and a 1 MOhm supply load, for tests/mux_fight.test
.subckt mfab_rmux4_1 A0 A1 A2 A3 S0 S1 S2 S3 Y VDD VSS
.model on_when_high sw vt=0.6 vh=0.01 ron=1k roff=1e12
S0 A0 mux S0 VSS on_when_high
S1 A1 mux S1 VSS on_when_high
S2 A2 mux S2 VSS on_when_high
S3 A3 mux S3 VSS on_when_high
Ry mux Y 1
Rsupply VDD VSS 1meg
.ends mfab_rmux4_1
