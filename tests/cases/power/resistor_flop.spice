* a flip-flop of two resistors: 1 MOhm across the supply, and the storage node and Q held low
.subckt mfab_mmff_1 D CLK MA MB Q VDD VSS
rsupply VDD VSS 1meg
rstore store VSS 1k
rq Q VSS 1k
.ends mfab_mmff_1
