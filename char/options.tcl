# COMMAND LINE
# Flags take one value each. With a name for the rest, words that are no flag
# are collected under it, otherwise they are refused.
proc read_flags {arguments names required usage {rest ""}} {
    set options [dict create]
    set others {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in $names} {
            if {![llength $arguments]} {
                error "$word needs a value; $usage"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string index $word 0] eq "-" || $rest eq ""} {
            error "unknown option $word; $usage"
        } else {
            lappend others $word
        }
    }
    foreach flag $required {
        if {![dict exists $options $flag]} {
            error "missing $flag; $usage"
        }
    }
    if {$rest ne ""} {
        dict set options $rest $others
    }
    return $options
}
