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

# Whether a state is allowed by a cell's legal expression. An empty
# expression allows every state.
proc logic::allowed {legal state} {
    if {$legal eq ""} {
        return 1
    }
    return [evaluate $legal $state]
}

# MOVES
# The ways in which input moves at least one output, each {side partner}.
# Side holds the other inputs while input is low. Where input may not move
# alone, a partner pin that is high in side falls as input rises, so both
# ends stay legal (a one-hot select). Of two moves that differ only in a pin
# that no output reads at either end, the one with that pin low stands for
# both.
proc logic::moves {outputs inputs input {legal ""}} {
    set others [lsearch -all -inline -not -exact $inputs $input]
    set found {}
    foreach state [states $others] {
        set low [dict merge $state [list $input 0]]
        if {![allowed $legal $low]} {
            continue
        }
        set high [dict merge $state [list $input 1]]
        if {[allowed $legal $high]} {
            if {[switches $outputs $low $high]} {
                lappend found [list $state ""]
            }
            continue
        }
        foreach partner $others {
            if {![dict get $state $partner]} {
                continue
            }
            set after [dict merge $high [list $partner 0]]
            if {[allowed $legal $after] && [switches $outputs $low $after]} {
                lappend found [list $state $partner]
            }
        }
    }
    set kept {}
    foreach move $found {
        lassign $move state partner
        set stand_in 0
        foreach {pin level} $state {
            if {$pin eq $partner || !$level} {
                continue
            }
            if {[ignored $outputs $legal $input $partner $state $pin]} {
                set stand_in 1
                break
            }
        }
        if {!$stand_in} {
            lappend kept $move
        }
    }
    return $kept
}

proc logic::switches {outputs before after} {
    foreach {output function} $outputs {
        if {[evaluate $function $before] != [evaluate $function $after]} {
            return 1
        }
    }
    return 0
}

# Ends of a move with input at level.
proc logic::move_state {side partner input level} {
    set state [dict merge $side [list $input $level]]
    if {$partner ne ""} {
        dict set state $partner [expr {1 - $level}]
    }
    return $state
}

# Whether no output reads pin at either end of a move, and pin may fall
# there without leaving the legal states.
proc logic::ignored {outputs legal input partner side pin} {
    foreach level {0 1} {
        set end [move_state $side $partner $input $level]
        set flipped [dict merge $end [list $pin 0]]
        if {![allowed $legal $flipped] || [switches $outputs $end $flipped]} {
            return 0
        }
    }
    return 1
}

# Liberty timing_sense of input to output over its moves, or none where
# input never moves it.
proc logic::sense {outputs inputs input output {legal ""}} {
    set function [dict get $outputs $output]
    set senses {}
    foreach move [moves $outputs $inputs $input $legal] {
        lassign $move side partner
        set low [evaluate $function [move_state $side $partner $input 0]]
        set high [evaluate $function [move_state $side $partner $input 1]]
        if {$low != $high} {
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
        }
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] == 0} {
        return none
    }
    if {[llength $senses] > 1} {
        return non_unate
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
