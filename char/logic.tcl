namespace eval logic {}

# Value of a Liberty function for a dict of pin levels.
proc logic::evaluate {function levels} {
    set expression $function
    foreach pin [lsort -decreasing [dict keys $levels]] {
        regsub -all "\\m$pin\\M" $expression [dict get $levels $pin] expression
    }
    set expression [string map {& && * && | || + ||} $expression]
    if {![regexp {^[01!&|^()\s]*$} $expression] || ![regexp {[01]} $expression]} {
        error "cannot evaluate function '$function' with [dict keys $levels] known"
    }
    return [expr "!!($expression)"]
}

# Every assignment of the pins, the first pin the slowest to change.
proc logic::states {pins} {
    set states [list {}]
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [list $pin 0]] [dict merge $state [list $pin 1]]
        }
        set states $next
    }
    return $states
}

# States of the other inputs in which input moves at least one output.
proc logic::sensitising_states {outputs inputs input} {
    set others [lsearch -all -inline -not -exact $inputs $input]
    set found {}
    foreach state [states $others] {
        foreach {output function} $outputs {
            if {[evaluate $function [dict merge $state [list $input 0]]]
                    != [evaluate $function [dict merge $state [list $input 1]]]} {
                lappend found $state
                break
            }
        }
    }
    return $found
}

# Liberty timing_sense of input to output, or none where input never moves it.
proc logic::sense {outputs inputs input output} {
    set function [dict get $outputs $output]
    set others [lsearch -all -inline -not -exact $inputs $input]
    set senses {}
    foreach state [states $others] {
        set low [evaluate $function [dict merge $state [list $input 0]]]
        set high [evaluate $function [dict merge $state [list $input 1]]]
        if {$low != $high} {
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
        }
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] == 0} {
        return none
    }
    if {[llength $senses] > 1} {
        error "$input to $output is not unate, and only unate arcs are characterised"
    }
    return [lindex $senses 0]
}

# Liberty when condition of a state.
proc logic::condition {state} {
    return [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
}

# Verilog expression of a Liberty function.
proc logic::verilog {function} {
    if {![regexp {^[A-Za-z0-9_!&|^*+()\s]*$} $function]} {
        error "cannot translate function '$function' to Verilog"
    }
    return [string map {* & + | ! ~} $function]
}
