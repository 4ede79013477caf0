# CELL TABLE
# Widths are in sites of the row template. Drive scales the load grid of a
# cell's tables. Outputs pair each output pin with its function in Liberty
# syntax. A cell with no inputs and no outputs has no logic. Legal, where
# given, is the set of input states the cell may see, also in Liberty syntax.
set cell_table {
    mfab_inv_1  {sites 3 drive 1 inputs {A} outputs {Y "!A"}}
    mfab_tap    {sites 2 drive 0 inputs {}  outputs {}}
    mfab_fill_1 {sites 1 drive 0 inputs {}  outputs {}}
    mfab_rmux4_1 {
        sites 16 drive 1 inputs {A0 A1 A2 A3 S0 S1 S2 S3} outputs {Y "(A0&S0)|(A1&S1)|(A2&S2)|(A3&S3)"}
        legal "(S0&!S1&!S2&!S3)|(!S0&S1&!S2&!S3)|(!S0&!S1&S2&!S3)|(!S0&!S1&!S2&S3)"
    }
}

set supply_pins {VDD VSS}
