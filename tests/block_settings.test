package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block settings.tcl]

# A block file's settings, read in an interpreter of its own.
proc file_settings {path} {
    set reader [interp create]
    $reader eval [list source $path]
    set settings [$reader eval {array get block}]
    interp delete $reader
    return $settings
}

# The settings of mfab_chain with one of them replaced or added.
proc chain_with {name value} {
    global root
    dict replace [file_settings [file join $root block mfab_chain.tcl]] $name $value
}

# BLOCKS OF THE PROJECT
test blocks-legal {every block the Makefile builds has legal settings} -body {
    set names [regexp -inline {BLOCKS := [^\n]*} [tcltest::viewFile [file join $root Makefile]]]
    set blocks [lrange [lindex $names 0] 2 end]
    lmap block $blocks {
        check_block_settings block/$block.tcl [file_settings [file join $root block $block.tcl]]
        set block
    }
} -result {mfab_chain mfab_reg}

# LIMITS
test density-one {a density of 1 is legal} -body {
    check_block_settings chain [chain_with density 1]
} -result {}

test density-zero {a density of 0 fails} -body {
    check_block_settings chain [chain_with density 0]
} -returnCodes error -result {chain: density '0' lies outside (0, 1]}

test density-over {a density just past 1 fails} -body {
    check_block_settings chain [chain_with density 1.0001]
} -returnCodes error -result {chain: density '1.0001' lies outside (0, 1]}

test utilisation-over {a utilisation just past 1 fails} -body {
    check_block_settings chain [chain_with utilisation 1.0001]
} -returnCodes error -result {chain: utilisation '1.0001' lies outside (0, 1]}

test utilisation-zero {a utilisation of 0 fails} -body {
    check_block_settings chain [chain_with utilisation 0]
} -returnCodes error -result {chain: utilisation '0' lies outside (0, 1]}

test margin-negative {a negative margin fails} -body {
    check_block_settings chain [chain_with margin -0.1]
} -returnCodes error -result {chain: margin '-0.1' must be a number above 0 um}

test margin-zero {a margin of 0 fails} -body {
    check_block_settings chain [chain_with margin 0]
} -returnCodes error -result {chain: margin '0' must be a number above 0 um}

test aspect-zero {an aspect ratio of 0 fails} -body {
    check_block_settings chain [chain_with aspect_ratio 0]
} -returnCodes error -result {chain: aspect_ratio '0' must be a number above 0}

test margin-legal {a positive margin is legal} -body {
    check_block_settings chain [chain_with margin 3.36]
} -result {}

test rows-fraction {a row count that is no whole number fails} -body {
    check_block_settings chain [chain_with rows 2.5]
} -returnCodes error -result {chain: rows '2.5' must be a whole number above 0}

test sites-zero {a site count of 0 fails} -body {
    check_block_settings chain [chain_with sites 0]
} -returnCodes error -result {chain: sites '0' must be a whole number above 0}

# GARBLED AND MISSPELT
test density-garbled {a density of 0.6x fails} -body {
    check_block_settings chain [chain_with density 0.6x]
} -returnCodes error -result {chain: density '0.6x' lies outside (0, 1]}

test name-misspelt {a misspelt setting fails rather than being ignored} -body {
    check_block_settings chain [chain_with densty 0.6]
} -returnCodes error -match glob -result {chain: unknown setting 'densty'; a block sets top, *}

test setting-missing {a block without a density fails} -body {
    check_block_settings chain [dict remove [chain_with density 0.6] density]
} -returnCodes error -result {chain: the setting density is missing}

test top-empty {an empty top fails} -body {
    check_block_settings chain [chain_with top ""]
} -returnCodes error -result {chain: top '' must be one word}

# CORE FROM UTILISATION
proc by_utilisation {args} {
    dict merge [dict remove [chain_with density 0.6] rows sites] [dict create utilisation 0.7 aspect_ratio 0.2] $args
}

test utilisation-legal {a utilisation and an aspect ratio in place of rows and sites are legal} -body {
    check_block_settings chain [by_utilisation]
} -result {}

test utilisation-just-one {a utilisation of exactly 1 is legal, one just past it fails} -body {
    list [check_block_settings chain [by_utilisation utilisation 1]] \
        [catch {check_block_settings chain [by_utilisation utilisation 1.0001]}]
} -result {{} 1}

test aspect-garbled {an aspect ratio that is no number fails} -body {
    check_block_settings chain [by_utilisation aspect_ratio 0.2x]
} -returnCodes error -result {chain: aspect_ratio '0.2x' must be a number above 0}

test margin-garbled {a margin that is no number fails} -body {
    check_block_settings chain [by_utilisation margin 3,36]
} -returnCodes error -result {chain: margin '3,36' must be a number above 0 um}

test core-mixed {rows and sites beside a utilisation and aspect ratio fail} -body {
    check_block_settings chain [dict merge [by_utilisation] {rows 4 sites 100}]
} -returnCodes error -result {chain: the core comes from rows and sites or from utilisation and aspect_ratio, and it gives rows and sites and utilisation and aspect_ratio}

test core-half-pair {a utilisation without an aspect ratio fails} -body {
    check_block_settings chain [dict remove [by_utilisation] aspect_ratio]
} -returnCodes error -result {chain: utilisation needs aspect_ratio}

test core-none {a block with neither pair fails} -body {
    check_block_settings chain [dict remove [by_utilisation] utilisation aspect_ratio]
} -returnCodes error -result {chain: the core comes from rows and sites or from utilisation and aspect_ratio, and it gives neither}

# TEMPLATE VALUES
test template-value {a block that sets a value of the row template fails, saying it cannot} -body {
    check_block_settings chain [chain_with tap_distance 36] {height site_width tap_distance}
} -returnCodes error -result {chain: the row template's tap_distance holds for every block and cannot be set per block}

cleanupTests
