# CELL TABLE
# Widths are in sites of the row template. Drive scales the load grid of a
# cell's tables. Outputs pair each output pin with its function in Liberty
# syntax. A cell with no inputs and no outputs has no logic.
set cell_table {
    mfab_inv_1  {sites 3 drive 1 inputs {A} outputs {Y "!A"}}
    mfab_tap    {sites 2 drive 0 inputs {}  outputs {}}
    mfab_fill_1 {sites 1 drive 0 inputs {}  outputs {}}
}

set supply_pins {VDD VSS}
