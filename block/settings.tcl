# BLOCK SETTINGS
# Each setting a block's floorplan file may give, with its legal values.
# A setting that is missing, unknown or outside its range stops the flow,
# so a misspelt name or a density past 1 never reaches OpenROAD. The core
# comes from rows and sites, or from a utilisation and an aspect ratio
# (core height over width), never from a mix. A margin replaces the
# template's default of six sites and one row around the core.
set block_settings {
    top          {word {} required}
    netlist      {word {} required}
    density      {share {} required}
    rows         {count {} optional}
    sites        {count {} optional}
    utilisation  {share {} optional}
    aspect_ratio {positive {} optional}
    margin       {positive um optional}
}
set core_settings {{rows sites} {utilisation aspect_ratio}}

# Refuses the settings of the block in file, given as a list of names and
# values, with the names of the row template's values, which no block may
# set. Returns nothing.
proc check_block_settings {file settings {template_names {}}} {
    global block_settings core_settings
    dict for {name value} $settings {
        if {$name in $template_names} {
            error "$file: the row template's $name holds for every block and cannot be set per block"
        }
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
    set given {}
    foreach pair $core_settings {
        set present [lmap name $pair {expr {[dict exists $settings $name] ? $name : [continue]}}]
        if {[llength $present] == 1} {
            error "$file: [lindex $present 0] needs [lindex [lsearch -all -inline -not $pair [lindex $present 0]] 0]"
        }
        if {[llength $present] == 2} {
            lappend given [join $pair " and "]
        }
    }
    if {[llength $given] != 1} {
        error "$file: the core comes from rows and sites or from utilisation and aspect_ratio, and it gives [expr {[llength $given] ? [join $given { and }] : {neither}}]"
    }
}
