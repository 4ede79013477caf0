# BLOCK SETTINGS
# Each setting a block's floorplan file may give, with its legal values.
# A setting that is missing, unknown or outside its range stops the flow,
# so a misspelt name or a density past 1 never reaches OpenROAD.
set block_settings {
    top          {word {} required}
    netlist      {word {} required}
    rows         {count {} required}
    sites        {count {} required}
    density      {share {} required}
    utilisation  {share {} optional}
    aspect_ratio {positive {} optional}
    margin       {positive um optional}
}

# Refuses the settings of the block in file, given as a list of names and
# values. Returns nothing.
proc check_block_settings {file settings} {
    global block_settings
    dict for {name value} $settings {
        if {![dict exists $block_settings $name]} {
            error "$file: unknown setting '$name'; a block sets [join [dict keys $block_settings] {, }]"
        }
        lassign [dict get $block_settings $name] kind unit
        set unit [expr {$unit eq "" ? "" : " $unit"}]
        switch -- $kind {
            word {
                if {[llength $value] != 1 || $value eq ""} {
                    error "$file: $name '$value' must be one word"
                }
            }
            count {
                if {![string is integer -strict $value] || $value <= 0} {
                    error "$file: $name '$value' must be a whole number above 0"
                }
            }
            share {
                if {![string is double -strict $value] || $value <= 0 || $value > 1} {
                    error "$file: $name '$value' lies outside (0, 1]"
                }
            }
            positive {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$file: $name '$value' must be a number above 0$unit"
                }
            }
        }
    }
    dict for {name rule} $block_settings {
        if {[lindex $rule 2] eq "required" && ![dict exists $settings $name]} {
            error "$file: the setting $name is missing"
        }
    }
}
