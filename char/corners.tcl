# CORNER TABLE
# Model sections, seed, temperature and supply as signoff writes them into
# its own decks for the corners of the specification, tt and ss. ff is the
# plan's hold corner, for studies outside signoff until it joins the
# characterisation, with the same resistor, capacitor and bipolar sections.
set corner_table {
    tt {
        vdd 1.20 temp 25
        sections {
            cornerMOSlv.lib mos_tt
            cornerMOShv.lib mos_tt
            cornerRES.lib   res_typ
            cornerCAP.lib   cap_typ
            cornerHBT.lib   hbt_typ
            cornerDIO.lib   dio_tt
        }
    }
    ss {
        vdd 1.08 temp 125
        sections {
            cornerMOSlv.lib mos_ss
            cornerMOShv.lib mos_ss
            cornerRES.lib   res_typ
            cornerCAP.lib   cap_typ
            cornerHBT.lib   hbt_typ
            cornerDIO.lib   dio_ss
        }
    }
    ff {
        vdd 1.32 temp -40
        sections {
            cornerMOSlv.lib mos_ff
            cornerMOShv.lib mos_ff
            cornerRES.lib   res_typ
            cornerCAP.lib   cap_typ
            cornerHBT.lib   hbt_typ
            cornerDIO.lib   dio_ff
        }
    }
}

set model_includes {sg13g2_bondpad.lib}
set model_seed 1

# TRANSIENT OPTIONS
# The tolerances of signoff's arc decks, whose abstol is 1 nA per volt of supply.
set transient_options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
set abstol_per_volt 1e-9
