source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval sequential {
    # GRIDS
    # Slews are 20% to 80% as measured, in ns, and loads in pF. The clock
    # tables share the combinational cells' slews, and the constraint tables
    # take three points of their own.
    variable clock_slews $::slew_index
    variable q_loads {0.0005 0.002 0.005 0.01 0.02 0.035 0.06}
    variable constraint_slews {0.02 0.2 0.6}

    # Each capture edge with the mode pins that enable it alone. A delay is
    # the slower of the two modes that its when condition allows.
    variable edges {
        rise {when !MA modes {{MA 0 MB 1} {MA 0 MB 0}}}
        fall {when !MB modes {{MA 1 MB 0} {MA 0 MB 0}}}
    }

    # CONSTRAINT DEFINITION
    # Captured: Q ends within 10% of its rail. Standing still: no glitch past
    # half the swing. On time: the last 50% crossing of Q comes within 5% of
    # the CLK-to-Q delay with the data far from the edge.
    variable end_margin 0.10
    variable glitch_limit 0.5
    variable late_limit 0.05

    # SEARCH
    # A stepped pass from the seed doubles its step until the result turns.
    # Inside the bracket a secant step on the margin of CLK-to-Q against its
    # bound estimates the boundary, and two probes half the resolution either
    # side of it close the bracket. Bisection takes over where no margin was
    # measured or the bracket shrinks too slowly. Both are limited by count.
    variable first_step 20e-12
    variable neighbour_step 5e-12
    variable step_limit 10
    variable resolution 1e-12
    variable bisect_limit 16

    # TIMING OF A RUN (s)
    # Edges are far enough apart for the slow corner's pulse and Q's largest
    # load to settle. Data far from an edge is 1.6 ns away, past the longest
    # hold at ss (1.24 ns at the slowest slews), and a constraint within
    # 0.1 ns of that is refused. The reference run has no data change at
    # all, D standing from the start.
    variable gap 2e-9
    variable far 1.6e-9
    variable far_margin 0.1e-9
    variable lead 0.2e-9

    # Ramp of D where it changes between clock edges
    variable data_ramp 50e-12

    # Largest step in the constraint and pulse width runs, and the load of Q
    # there
    variable largest_step 50e-12
    variable constraint_load 2e-15

    # Those runs take a looser truncation error tolerance than the delay
    # runs, which keep signoff's 0.15. Their results are resolved to 1 ps,
    # and at ss it moved no setup or hold entry by more than 0.72 ps while
    # saving a tenth of the processor time. A tolerance of 1 moved entries by
    # up to 1.8 ps. Signoff does not simulate this cell's constraints, and
    # our constraint test checks them 2 ps to the safe side.
    variable search_options {trtol=0.5}

    # The storage node of the extracted cell, which every run starts at a
    # set level instead of spending two clock edges on a first capture. A Q
    # that is not at that level before the timed edge fails the run.
    variable storage_node store

    # CLOCK PIN ENERGY
    # Flip-flops of the clock pin runs, each with its mode and whether Q
    # starts at D's level or apart from it
    variable pin_flops {
        m00 {mode {MA 0 MB 0} apart 0}
        m01 {mode {MA 0 MB 1} apart 0}
        m10 {mode {MA 1 MB 0} apart 0}
        m11 {mode {MA 1 MB 1} apart 0}
        m11x {mode {MA 1 MB 1} apart 1}
    }

    # A change of D draws current from the supply for about 0.3 ns, so an
    # edge's window starts this long after it, and a span is this much
    # longer than a clock run's.
    variable pin_quiet 0.5e-9
}

# FIXTURE
# Flip-flops named in flops share CLK and D, each with its own mode sources,
# supply and load on Q behind a zero-volt sense source. Every source is a
# pwl that a run sets with alter.
proc sequential::fixture {title corner netlist ports flops {options ""}} {
    global corner_table transient_options abstol_per_volt
    variable storage_node
    set vdd [dict get $corner_table $corner vdd]
    set lines [deck_header $title $corner $netlist]
    lappend lines "vCLK CLK 0 pwl(0 0 1 0)" "vD D 0 pwl(0 0 1 0)"
    foreach name $flops {
        set map [dict create D D CLK CLK MA ma_$name MB mb_$name Q q_$name VDD vdd_$name VSS 0]
        lappend lines "x$name [join [lmap port $ports {dict get $map $port}]] mfab_mmff_1" \
            "vvdd_$name vdd_$name 0 $vdd" "vma_$name ma_$name 0 pwl(0 0 1 0)" "vmb_$name mb_$name 0 pwl(0 0 1 0)" \
            "vsense_$name q_$name load_$name 0" "cload_$name load_$name 0 1e-15" \
            ".param start_$name=0" ".ic v(x$name.$storage_node)={start_$name}"
    }
    set settings $transient_options
    foreach option $options {
        lassign [split $option =] key
        if {![regsub "\\m$key=\\S+" $settings $option settings]} {
            error "the transient options have no $key to replace"
        }
    }
    lappend lines ".option $settings abstol=[expr {$abstol_per_volt * $vdd}]"
    return $lines
}

# A run on the fixture: CLK and D waveforms, the mode of each flip-flop,
# the load on every Q and the level that every Q starts at.
proc sequential::run {name vdd clock data modes load start stop step vectors} {
    set sources [dict create vCLK [pwl $clock $vdd] vD [pwl $data $vdd]]
    set values [dict create]
    set parameters [dict create]
    dict for {flop mode} $modes {
        foreach {pin level} $mode {
            dict set sources v[string tolower $pin]_$flop [list 0 [expr {$level ? $vdd : 0}]]
        }
        dict set values cload_$flop $load
        dict set parameters start_$flop [expr {$start ? $vdd : 0}]
    }
    return [dict create name $name sources $sources values $values parameters $parameters \
        stop $stop step $step vectors $vectors]
}

# Corners of a waveform from {start level} and a list of {time level ramp}
# changes, as a flat list of times and volts.
proc sequential::pwl {wave vdd} {
    set points [list 0 [expr {[lindex $wave 0] * $vdd}]]
    set level [lindex $wave 0]
    foreach {time new ramp} [lrange $wave 1 end] {
        lappend points $time [expr {$level * $vdd}] [expr {$time + $ramp}] [expr {$new * $vdd}]
        set level $new
    }
    return $points
}

# Full-swing ramp of a 20% to 80% slew.
proc sequential::ramp {slew} {
    return [measure::ramp [expr {$slew * 1e-9}]]
}

# The mode that enables an edge alone, and mode 00.
proc sequential::edge_modes {edge} {
    variable edges
    return [dict create a [lindex [dict get $edges $edge modes] 0] b {MA 0 MB 0}]
}

# CONSTRAINT TIMING
# Q starts at its old level and D at the level it leaves, both from the
# operating point, so data far before the edge is data from the start. CLK
# stands until the timed edge at t2, a lead after the start of the run or
# of a data change that comes before the edge.
proc sequential::capture_time {clock_ramp data_ramp offset} {
    variable lead
    return [expr {$lead + max($clock_ramp / 2, $data_ramp / 2 - $offset)}]
}

proc sequential::constraint_clock {edge clock_ramp t2} {
    set start [expr {$edge eq "rise" ? 0 : 1}]
    return [list $start [expr {$t2 - $clock_ramp / 2}] [expr {1 - $start}] $clock_ramp]
}

# Q must stand at its starting level before the timed edge.
proc sequential::check_start {wave vdd vector level before} {
    variable end_margin
    set start [measure::value_at [measure::column $wave time] [measure::column $wave $vector] $before]
    if {abs($start - $level * $vdd) > $end_margin * $vdd} {
        error [format "%s is at %.3g V before the edge, not at its starting level" $vector $start]
    }
}

# WAVEFORM FIGURES
# Q's behaviour after a capture edge: its level at the end, its last 50%
# crossing towards that level after the clock's 50% crossing, and the
# farthest it strays towards the other rail after that crossing.
proc sequential::after_edge {wave vdd clock_time until {vector v(q)}} {
    set times [measure::column $wave time]
    set q [measure::column $wave $vector]
    set end [measure::value_at $times $q $until]
    set high [expr {$end > 0.5 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set last ""
    set previous [measure::value_at $times $q $clock_time]
    set i [expr {max(0, [lsearch -sorted -real -bisect $times $clock_time] + 1)}]
    set count [llength $times]
    while {$i < $count && [lindex $times $i] <= $until} {
        set value [lindex $q $i]
        if {$high ? ($previous < $middle && $value >= $middle) : ($previous > $middle && $value <= $middle)} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            set last [expr {$t0 + ($t1 - $t0) * ($middle - $previous) / ($value - $previous)}]
        }
        set previous $value
        incr i
    }
    set stray 0.0
    set from [expr {$last eq "" ? $clock_time : $last}]
    set i [expr {max(0, [lsearch -sorted -real -bisect $times $from] + 1)}]
    while {$i < $count && [lindex $times $i] <= $until} {
        set value [lindex $q $i]
        set away [expr {$high ? $end - $value : $value - $end}]
        set stray [expr {max($stray, $away)}]
        incr i
    }
    return [dict create level $end high $high last $last stray [expr {$stray / $vdd}]]
}

# Judges one run against the definition: did Q take the wanted value, stand
# still after it, and get there on time.
proc sequential::judge {figures vdd wanted reference clock_time} {
    variable end_margin
    variable glitch_limit
    variable late_limit
    set level [dict get $figures level]
    set rail [expr {$wanted ? $vdd : 0.0}]
    if {abs($level - $rail) > $end_margin * $vdd} {
        return 0
    }
    if {[dict get $figures stray] >= $glitch_limit} {
        return 0
    }
    set last [dict get $figures last]
    if {$reference ne ""} {
        if {$last eq ""} {
            return 0
        }
        if {$last - $clock_time > (1 + $late_limit) * $reference} {
            return 0
        }
    }
    return 1
}

# How far CLK-to-Q lies past its bound, as a share of the reference:
# negative on time, positive late. Empty where Q did not take the wanted
# value, so no margin was measured.
proc sequential::margin {figures vdd wanted reference clock_time} {
    variable end_margin
    variable late_limit
    set rail [expr {$wanted ? $vdd : 0.0}]
    if {$reference eq "" || [dict get $figures last] eq ""
            || abs([dict get $figures level] - $rail) > $end_margin * $vdd} {
        return ""
    }
    return [expr {([dict get $figures last] - $clock_time) / $reference - 1 - $late_limit}]
}

# The greater of two margins, empty where either is.
proc sequential::worse_margin {first second} {
    if {$first eq "" || $second eq ""} {
        return ""
    }
    return [expr {max($first, $second)}]
}

# CONSTRAINT SEARCH
# A search is a dict: kind (setup or hold), edge, data (rise or fall of D),
# slews, modes of the flip-flops, reference CLK-to-Q of each, the offset of
# the data change from the capture edge, and the bracket found so far.
# Offsets are in seconds, later is positive. Setup passes early and fails
# late, hold the other way.
proc sequential::search_run {search name vdd} {
    variable gap
    variable constraint_load
    lassign [dict get $search slews] data_slew clock_slew
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set offset [dict get $search offset]
    set t2 [search_edge $search]
    set new [expr {[dict get $search data] eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    set wanted [wanted $search]
    # Q starts at the level the edge must leave. In the reference D stands
    # at the level the edge must take; otherwise D goes from old to new
    # near t2.
    set start [expr {1 - $wanted}]
    if {![dict exists $search started]} {
        set data [list $wanted]
    } else {
        set data [list $old [expr {$t2 + $offset - $data_ramp / 2}] $new $data_ramp]
    }
    set step [search_step $search]
    set vectors {v(CLK) v(D)}
    foreach flop [dict keys [dict get $search modes]] {
        lappend vectors v(q_$flop)
    }
    return [run $name $vdd [constraint_clock [dict get $search edge] $clock_ramp $t2] $data \
        [dict get $search modes] $constraint_load $start [expr {$t2 + $gap}] $step $vectors]
}

# Passed, margin and the figures of each flip-flop with the clock time.
# The run passes when every flip-flop does, and its margin is the worst.
proc sequential::search_result {search path vdd} {
    variable gap
    set wave [measure::read_wave $path]
    set times [measure::column $wave time]
    lassign [dict get $search slews] data_slew clock_slew
    set clock_ramp [ramp $clock_slew]
    set t2 [search_edge $search]
    set clock_time [measure::crossing $times [measure::column $wave v(clk)] [expr {0.5 * $vdd}] \
        [dict get $search edge] [expr {max(0.0, $t2 - $gap / 4)}] [expr {$t2 + $gap / 4}]]
    set wanted [wanted $search]
    set passed 1
    set margin -Inf
    set figures [dict create]
    foreach flop [dict keys [dict get $search modes]] {
        check_start $wave $vdd v(q_$flop) [expr {1 - $wanted}] [expr {$t2 - $clock_ramp / 2}]
        set own [after_edge $wave $vdd $clock_time [expr {$t2 + $gap * 0.95}] v(q_$flop)]
        set reference [expr {[dict exists $search reference $flop] ? [dict get $search reference $flop] : ""}]
        if {![judge $own $vdd $wanted $reference $clock_time]} {
            set passed 0
        }
        set margin [worse_margin $margin [margin $own $vdd $wanted $reference $clock_time]]
        dict set figures $flop $own
    }
    return [list $passed $margin [list $figures $clock_time]]
}

# The level the capture edge must take: the new level for setup, the old
# one for hold.
proc sequential::wanted {search} {
    set new [expr {[dict get $search data] eq "rise" ? 1 : 0}]
    return [expr {[dict get $search kind] eq "setup" ? $new : 1 - $new}]
}

# Time of the capture edge in the search's next run. The reference run has
# no data change, so its edge comes a lead after the start.
proc sequential::search_edge {search} {
    lassign [dict get $search slews] data_slew clock_slew
    if {![dict exists $search started]} {
        return [capture_time [ramp $clock_slew] 0.0 0.0]
    }
    return [capture_time [ramp $clock_slew] [ramp $data_slew] [dict get $search offset]]
}

# A reference run depends on the edge, the level it takes, the clock slew,
# the modes and its largest step alone, so setup of one data edge shares it
# with hold of the other at every data slew with the same step.
proc sequential::reference_key {search} {
    list [dict get $search edge] [wanted $search] [lindex [dict get $search slews] 1] [dict get $search modes] \
        [search_step $search]
}

# Largest step of a search's runs, from the slower of its two ramps.
proc sequential::search_step {search} {
    variable largest_step
    lassign [dict get $search slews] data_slew clock_slew
    return [expr {min($largest_step, max([ramp $clock_slew], [ramp $data_slew]) / 2)}]
}

# CLK-to-Q of each flip-flop in the reference run, whose D stands at the
# level the edge takes from the start, as data far from the edge.
proc sequential::reference {search passed result} {
    lassign $result figures clock_time
    if {!$passed} {
        error "the cell does not work with the data far from the edge"
    }
    set references [dict create]
    dict for {flop own} $figures {
        if {[dict get $own last] eq ""} {
            error "Q of flip-flop $flop does not move with the data far from the edge"
        }
        dict set references $flop [expr {[dict get $own last] - $clock_time}]
    }
    return $references
}

# The side of the boundary on which a search passes: earlier for setup,
# later for hold and for a pulse width.
proc sequential::good_side {search} {
    return [expr {[dict get $search kind] eq "setup" ? -1 : 1}]
}

# One step of a search from the result of its last run. Returns the search
# with its next offset, or with done set.
proc sequential::advance {search passed {margin ""}} {
    variable first_step
    variable step_limit
    variable resolution
    variable bisect_limit
    set offset [dict get $search offset]
    set good_side [good_side $search]
    set side [expr {$passed ? "pass" : "fail"}]
    set other [expr {$passed ? "fail" : "pass"}]
    # Illinois: an end that stands twice has its margin halved
    if {[dict exists $search last_side] && [dict get $search last_side] eq $side
            && [dict exists $search ${other}_margin] && [dict get $search ${other}_margin] ne ""} {
        dict set search ${other}_margin [expr {[dict get $search ${other}_margin] / 2.0}]
    }
    set previous [expr {[dict exists $search last] ? [dict get $search last] : ""}]
    dict set search $side $offset
    dict set search ${side}_margin $margin
    dict set search last_side $side
    dict set search last [list $offset $passed $margin]
    if {![dict exists $search pass] || ![dict exists $search fail]} {
        dict incr search steps
        if {[dict get $search steps] > $step_limit} {
            error "no bracket after $step_limit steps"
        }
        set start [expr {[dict exists $search first_step] ? [dict get $search first_step] : $first_step}]
        set step [expr {$start * 2 ** ([dict get $search steps] - 1)}]
        # towards a fail from a pass, towards a pass from a fail
        set direction [expr {$passed ? -$good_side : $good_side}]
        set step [extrapolated_step $previous $offset $passed $margin $direction $step]
        set next [expr {$offset + $direction * $step}]
        if {[dict exists $search floor] && $next < [dict get $search floor]} {
            if {$offset <= [dict get $search floor]} {
                error "it still passes at its floor of [format %.4g [dict get $search floor]] s"
            }
            set next [dict get $search floor]
        }
        dict set search offset $next
        return $search
    }
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    set width [expr {abs($pass - $fail)}]
    if {$width <= $resolution} {
        dict set search done 1
        return $search
    }
    # secant probes can take up to three runs a halving, so the count
    # allowed grows with the first bracket
    if {![dict exists $search budget]} {
        dict set search budget [expr {max($bisect_limit, 2 * int(ceil(log($width / $resolution) / log(2))) + 2)}]
    }
    dict incr search bisections
    if {[dict get $search bisections] > [dict get $search budget]} {
        error "the search left [format %.4g $pass] to [format %.4g $fail] after [dict get $search budget] steps"
    }
    dict set search offset [next_probe $search]
    dict lappend search widths $width
    return $search
}

# Step before a bracket: where the last two runs fell on the same side with
# margins that moved, the secant through them sets the step, half a
# resolution past the boundary it predicts, within a quarter and four times
# the doubling step.
proc sequential::extrapolated_step {previous offset passed margin direction step} {
    variable resolution
    if {$previous eq "" || $margin eq ""} {
        return $step
    }
    lassign $previous last_offset last_passed last_margin
    if {$last_margin eq "" || $last_passed != $passed || $last_offset == $offset || $last_margin == $margin} {
        return $step
    }
    set slope [expr {($margin - $last_margin) / ($offset - $last_offset)}]
    set distance [expr {(-$margin / $slope) * $direction + 0.5 * $resolution}]
    if {$distance <= 0} {
        return $step
    }
    return [expr {min(max($distance, $step / 4.0), 4.0 * $step)}]
}

# Next offset inside the bracket. A secant step between the margins of its
# ends estimates the boundary, and the probe goes half a resolution from
# that estimate towards the end farther from it, so that two probes that
# land on their expected sides close the bracket. Bisection serves where an
# end has no margin, where the estimate lies outside the bracket, where the
# bracket is within twice the resolution, and where the last three steps did
# not halve it.
proc sequential::next_probe {search} {
    variable resolution
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    set middle [expr {($pass + $fail) / 2.0}]
    set width [expr {abs($pass - $fail)}]
    set pass_margin [expr {[dict exists $search pass_margin] ? [dict get $search pass_margin] : ""}]
    set fail_margin [expr {[dict exists $search fail_margin] ? [dict get $search fail_margin] : ""}]
    if {$width <= 2 * $resolution || $pass_margin eq "" || $fail_margin eq "" || $fail_margin <= $pass_margin} {
        return $middle
    }
    if {[dict exists $search widths] && [llength [dict get $search widths]] >= 3
            && $width > [lindex [dict get $search widths] end-2] / 2.0} {
        return $middle
    }
    set estimate [expr {$pass + ($fail - $pass) * (0 - $pass_margin) / ($fail_margin - $pass_margin)}]
    set towards_pass [expr {abs($estimate - $pass) > abs($fail - $estimate)}]
    set direction [expr {($towards_pass ? $pass : $fail) > $estimate ? 1 : -1}]
    set probe [expr {$estimate + $direction * $resolution * 0.45}]
    set low [expr {min($pass, $fail) + $resolution * 0.1}]
    set high [expr {max($pass, $fail) - $resolution * 0.1}]
    if {$probe < $low || $probe > $high} {
        return $middle
    }
    return $probe
}

# Seed of a point from the points already found in its table: the middle
# for the points before and left of it, the line through the middle and the
# point opposite for those after and right of it, and row plus column less
# the middle for a corner.
proc sequential::seed {searches table ij} {
    lassign [split $ij ""] i j
    set middle [dict get $searches ${table}11 found]
    if {$ij in {01 10}} {
        return $middle
    }
    if {$ij eq "21"} {
        return [expr {2 * $middle - [dict get $searches ${table}01 found]}]
    }
    if {$ij eq "12"} {
        return [expr {2 * $middle - [dict get $searches ${table}10 found]}]
    }
    return [expr {[dict get $searches ${table}${i}1 found] + [dict get $searches ${table}1$j found] - $middle}]
}

# CONSTRAINT TABLES
# Each named table, with its kind, edge, data and modes, gets a search at
# every point of the 3 by 3 grid of data and clock slews. Every point takes
# its reference first. The middle point of each table then starts from a
# seed at the edge, or for hold at the reference CLK-to-Q, the points before
# it from its result, the points after it on the line through the middle
# and the point opposite, and the corners from their row and column
# neighbours less the middle, each with a finer first step and each as soon
# as the points it needs are found. Returns the values of each table by
# name.
proc sequential::constraint_tables {tables folder fixture vdd jobs {space sequential}} {
    variable constraint_slews
    variable far
    set searches [dict create]
    dict for {table spec} $tables {
        foreach data_slew $constraint_slews i {0 1 2} {
            foreach clock_slew $constraint_slews j {0 1 2} {
                set search [dict merge $spec [dict create slews [list $data_slew $clock_slew] \
                    offset [expr {[dict get $spec kind] eq "setup" ? -$far : $far}] seed 0.0]]
                if {"$i$j" eq "11"} {
                    if {[dict get $search kind] eq "hold"} {
                        dict set search seed_from_reference 1
                    }
                } else {
                    dict set search table $table
                    dict set search point $i$j
                }
                dict set searches $table$i$j $search
            }
        }
    }
    set searches [run_searches $searches $folder $fixture $vdd $jobs $space]
    set values [dict create]
    dict for {table spec} $tables {
        set rows {}
        foreach i {0 1 2} {
            set line {}
            foreach j {0 1 2} {
                lappend line [constraint_value [dict get $searches $table$i$j]]
            }
            lappend rows $line
        }
        dict set values $table $rows
    }
    return $values
}

# The points of a table that a point's seed needs.
proc sequential::needs {point} {
    lassign [split $point ""] i j
    switch -- $point {
        01 - 10 {return {11}}
        21 {return {11 01}}
        12 {return {11 10}}
        default {return [list 11 ${i}1 1$j]}
    }
}

# A point waits until every point it needs is found in its first stage,
# and then takes its seed and the finer first step.
proc sequential::release {searches} {
    variable neighbour_step
    dict for {name search} $searches {
        if {![dict exists $search waiting]} {
            continue
        }
        set table [dict get $search table]
        set ready 1
        foreach point [needs [dict get $search point]] {
            if {![dict exists $searches $table$point found]} {
                set ready 0
            }
        }
        if {$ready} {
            dict unset search waiting
            dict set search offset [seed $searches $table [dict get $search point]]
            dict set search first_step $neighbour_step
            dict set searches $name $search
        }
    }
    return $searches
}

# A finished search records its first stage's result as found. Where it has
# stages left, it runs again with the next stage's modes: a reference, then
# a run at the passing end of its bracket, which closes the search where it
# passes and otherwise steps out to the good side, the failing end kept.
# The result is the worse of the stages.
proc sequential::next_stage {search} {
    variable neighbour_step
    if {![dict exists $search found]} {
        dict set search found [dict get $search pass]
    }
    if {![dict exists $search stages] || ![llength [dict get $search stages]]} {
        return $search
    }
    set pass [dict get $search pass]
    foreach key {done started reference steps bisections budget widths last last_side pass pass_margin fail_margin} {
        dict unset search $key
    }
    set stages [dict get $search stages]
    dict set search modes [lindex $stages 0]
    dict set search stages [lrange $stages 1 end]
    dict set search offset $pass
    dict set search seed $pass
    dict set search first_step $neighbour_step
    return $search
}

# Liberty's figure: setup is the time before the edge that data must be
# stable, so the latest passing change, negated; hold is the earliest passing
# change after the edge.
proc sequential::constraint_value {search} {
    variable far
    variable far_margin
    set pass [dict get $search pass]
    if {abs($pass) > $far - $far_margin} {
        error "a [dict get $search kind] change at [format %.4g $pass] s lies within [format %.2g $far_margin] s of data far from the edge, $far s away"
    }
    return [expr {[dict get $search kind] eq "setup" ? -$pass : $pass}]
}

# Runs every search in rounds on one fixture: each round runs the next
# transient of every search that is neither done nor waiting for the points
# its seed needs, all in a few batches. A search first takes its reference
# from a run with the data far from the edge. Searches whose reference runs
# are the same, by the key that the namespace gives, share one run, and a
# reference once measured serves every later search of its key. Space names
# the namespace whose search_run, search_result, reference and
# reference_key serve the cell.
proc sequential::run_searches {searches folder fixture vdd jobs {space sequential}} {
    set round 0
    set references [dict create]
    while {1} {
        set searches [release $searches]
        set runs {}
        set open {}
        set sharing [dict create]
        set waiting 0
        dict for {name search} $searches {
            if {[dict exists $search done]} {
                continue
            }
            if {[dict exists $search waiting]} {
                incr waiting
                continue
            }
            if {![dict exists $search started]} {
                set key [${space}::reference_key $search]
                if {$key ne "" && [dict exists $references $key]} {
                    dict set searches $name [begin $search [dict get $references $key]]
                    lappend open $name
                    continue
                }
                if {$key ne "" && [dict exists $sharing $key]} {
                    dict lappend sharing $key $name
                    continue
                }
                if {$key ne ""} {
                    dict set sharing $key $name
                }
            }
            lappend runs [${space}::search_run $search $name $vdd]
        }
        set ran [lmap run $runs {dict get $run name}]
        if {![llength $ran] && ![llength $open]} {
            if {$waiting} {
                error "$waiting searches wait for points that no search will find"
            }
            break
        }
        set waves [dict create]
        if {[llength $runs]} {
            set waves [run_batches [file join $folder $round] $fixture $runs $jobs]
        }
        foreach name $ran {
            set search [dict get $searches $name]
            set path [dict get $waves $name]
            if {[catch {${space}::search_result $search $path $vdd} result]} {
                error "$name: $result (in $path)"
            }
            lassign $result passed margin figures
            if {![dict exists $search started]} {
                if {[catch {${space}::reference $search $passed $figures} reference]} {
                    error "$name: $reference (in $path)"
                }
                set key [${space}::reference_key $search]
                if {$key ne ""} {
                    dict set references $key $reference
                    foreach other [lrange [dict get $sharing $key] 1 end] {
                        dict set searches $other [begin [dict get $searches $other] $reference]
                    }
                }
                set search [begin $search $reference]
            } elseif {[catch {advance $search $passed $margin} search]} {
                error "$name: $search"
            }
            if {[dict exists $search done]} {
                set search [next_stage $search]
            }
            dict set searches $name $search
        }
        incr round
    }
    return $searches
}

# A search with its reference goes to its seed, or for the middle point of
# a hold table to its reference CLK-to-Q, or waits for the points its seed
# needs.
proc sequential::begin {search reference} {
    dict set search reference $reference
    dict set search started 1
    dict set search offset [dict get $search seed]
    # a hold ends about when Q has moved, so the slowest reference seeds
    # the middle point where there is one
    if {[dict exists $search seed_from_reference] && [llength $reference] > 1
            && ![dict exists $search found]} {
        dict set search offset [measure::greatest [dict values $reference]]
    }
    if {[dict exists $search point] && ![dict exists $search found]} {
        dict set search waiting 1
    }
    return $search
}

# CLK TO Q
# Each run times one capture edge on the fixture's two flip-flops, one in
# the mode that enables that edge alone and one in mode 00, the modes that
# its when condition allows. Q starts low and D high, CLK captures at t2 and
# t3 with the other edge half way between, and D goes low half a span
# before t3, so Q rises at t2 and falls at t3 in either mode. Each edge's
# window ends half a ramp before the next clock edge starts, so that edge's
# current stays out of the energy.
proc sequential::clock_times {slew load} {
    global drive_resistance self_capacitance settle_constants
    variable gap
    set ramp [ramp $slew]
    set settle [expr {$settle_constants * $drive_resistance * ($load * 1e-12 + $self_capacitance)}]
    set span [expr {max($gap, $ramp + $settle) + $ramp}]
    set t2 [expr {$span / 2}]
    return [list $t2 [expr {$t2 + 2 * $span}] $span $ramp $settle]
}

proc sequential::clock_run {name vdd edge slew load} {
    variable data_ramp
    global settle_constants
    lassign [clock_times $slew $load] t2 t3 span ramp settle
    set level [expr {$edge eq "rise" ? 0 : 1}]
    set clock [list $level \
        [expr {$t2 - $ramp / 2}] [expr {1 - $level}] $ramp \
        [expr {$t2 + $span - $ramp / 2}] $level $ramp \
        [expr {$t3 - $ramp / 2}] [expr {1 - $level}] $ramp]
    set data [list 1 [expr {$t3 - $span / 2}] 0 $data_ramp]
    set step [expr {max($ramp / 10, $settle / $settle_constants)}]
    return [run $name $vdd $clock $data [edge_modes $edge] [expr {$load * 1e-12}] 0 [expr {$t3 + $span}] $step \
        {v(CLK) v(q_a) v(q_b) i(vvdd_a) i(vvdd_b) i(vsense_a) i(vsense_b)}]
}

# A table entry keeps the greater of the modes that its when condition
# allows, the slower delay and slew and the larger energy.
proc sequential::keep_greater {tables path value} {
    if {![string is double -strict $value]} {
        error "'$value' at [join $path] is not a number"
    }
    if {![dict exists $tables {*}$path] || $value > [dict get $tables {*}$path]} {
        dict set tables {*}$path $value
    }
    return $tables
}

# Delay, slew and energy of each flip-flop's Q at t2 (rise) and t3 (fall).
proc sequential::clock_result {path vdd edge slew load} {
    lassign [clock_times $slew $load] t2 t3 span ramp
    set wave [measure::read_wave $path]
    set results {}
    foreach flop {a b} {
        set result [dict create]
        foreach {direction capture} [list rise $t2 fall $t3] {
            set from [expr {$capture - $span / 2 + 0.1e-9}]
            set to [expr {$capture + $span - $ramp}]
            set measured [measure::edge $wave clk q_$flop $vdd $from $to]
            if {[dict get $measured direction] ne $direction} {
                error "Q of flip-flop $flop moves the wrong way at the $direction capture"
            }
            set middle [dict get $measured input_time]
            set supply [measure::charge $wave vvdd_$flop $from $to $middle]
            if {$direction eq "rise"} {
                set supply [expr {$supply - [measure::load_charge $wave vsense_$flop $from $to]}]
            }
            dict set result $direction [dict create delay [dict get $measured delay] \
                slew [dict get $measured slew] energy [expr {$supply * $vdd}]]
        }
        lappend results $flop $result
    }
    return $results
}

# CLOCK PIN ENERGY
# The energy of a clock edge that leaves Q where it is: an edge that the
# mode disables, and an enabled edge with D at Q's level. Q's arcs carry the
# edges that move Q. Each run holds the flip-flops of pin_flops with D at
# one level. CLK rises once to settle the cells from their operating point,
# then falls at t1 and rises at t2 with D standing. D then leaves its level
# before the fall at t3, which mode 01 ignores, and comes back before the
# rise at t4, which mode 10 ignores after capturing at t3. Every edge of
# every flip-flop is read at t1 to t4, and its state from the waveform.
proc sequential::pin_times {slew} {
    variable q_loads
    variable pin_quiet
    lassign [clock_times $slew [lindex $q_loads 0]] t2 t3 span ramp settle
    set span [expr {$span + $pin_quiet}]
    return [list [lmap k {1 2 3 4} {expr {($k + 0.5) * $span}}] $span $ramp $settle]
}

# An edge moves Q where its mode enables it and D stands apart from Q.
proc sequential::moves_q {edge state} {
    set enable [expr {$edge eq "rise" ? "MA" : "MB"}]
    return [expr {![dict get $state $enable] && [dict get $state D] != [dict get $state Q]}]
}

proc sequential::pin_run {name vdd slew level} {
    global settle_constants
    variable pin_flops
    variable q_loads
    variable data_ramp
    lassign [pin_times $slew] times span ramp settle
    lassign $times t1 t2 t3 t4
    set clock [list 0 [expr {$span / 2 - $ramp / 2}] 1 $ramp]
    foreach time $times new {0 1 0 1} {
        lappend clock [expr {$time - $ramp / 2}] $new $ramp
    }
    set data [list $level [expr {$t2 + $span / 2}] [expr {1 - $level}] $data_ramp \
        [expr {$t3 + $span / 2}] $level $data_ramp]
    set modes [dict map {flop row} $pin_flops {dict get $row mode}]
    set vectors {v(CLK) v(D)}
    foreach flop [dict keys $pin_flops] {
        lappend vectors v(q_$flop) i(vvdd_$flop)
    }
    set run [run $name $vdd $clock $data $modes [expr {[lindex $q_loads 0] * 1e-12}] $level \
        [expr {$t4 + $span / 2}] [expr {max($ramp / 10, $settle / $settle_constants)}] $vectors]
    dict for {flop row} $pin_flops {
        dict set run parameters start_$flop [expr {($level != [dict get $row apart]) ? $vdd : 0}]
    }
    return $run
}

# Energy of each edge that leaves Q alone, keyed by edge and the state of
# MA, MB, D and Q before it. An edge that moves Q by more than the end
# margin where its state says it must not fails the run.
proc sequential::pin_result {path vdd slew} {
    variable pin_flops
    variable pin_quiet
    variable data_ramp
    variable end_margin
    lassign [pin_times $slew] times span
    set wave [measure::read_wave $path]
    set clock [measure::column $wave v(clk)]
    set wave_times [measure::column $wave time]
    set result {}
    foreach time $times edge {fall rise fall rise} {
        set from [expr {$time - $span / 2 + $pin_quiet}]
        set to [expr {$time + $span / 2 - $data_ramp}]
        set middle [measure::crossing $wave_times $clock [expr {0.5 * $vdd}] $edge $from $to]
        set d [expr {[measure::value_at $wave_times [measure::column $wave v(d)] $from] > 0.5 * $vdd}]
        dict for {flop row} $pin_flops {
            set q [measure::column $wave v(q_$flop)]
            set before [measure::value_at $wave_times $q $from]
            set level [expr {$before > 0.5 * $vdd}]
            set state [dict merge [dict get $row mode] [list D $d Q $level]]
            if {[moves_q $edge $state]} {
                continue
            }
            set i [lsearch -sorted -real -bisect $wave_times $from]
            while {[incr i] < [llength $wave_times] && [lindex $wave_times $i] <= $to} {
                if {abs([lindex $q $i] - $level * $vdd) > $end_margin * $vdd} {
                    error "Q of flip-flop $flop moves at the $edge edge of [format %.3g $time] s with [logic::condition $state]"
                }
            }
            dict set result [list $edge [logic::condition $state]] \
                [expr {[measure::charge $wave vvdd_$flop $from $to $middle] * $vdd}]
        }
    }
    return $result
}

# Energy of each edge that leaves Q alone, keyed by edge and state, then by
# the clock slew's index, the greater where runs give one state twice.
proc sequential::pin_energies {run fixture vdd jobs} {
    variable clock_slews
    set runs {}
    foreach slew $clock_slews s [lsearch -all $clock_slews *] {
        foreach level {0 1} {
            lappend runs [pin_run pin_s${s}_d$level $vdd $slew $level]
        }
    }
    set waves [run_batches [file join $run pin] $fixture $runs $jobs]
    set measured [dict create]
    foreach slew $clock_slews s [lsearch -all $clock_slews *] {
        foreach level {0 1} {
            set path [dict get $waves pin_s${s}_d$level]
            if {[catch {pin_result $path $vdd $slew} result]} {
                error "$result (in $path)"
            }
            dict for {key energy} $result {
                set measured [keep_greater $measured [list $key $s] $energy]
            }
        }
    }
    return $measured
}

# Every state of MA, MB, D and Q with the energy of each edge, a list over
# the clock slews, or an empty list where the edge moves Q.
proc sequential::pin_table {measured} {
    variable clock_slews
    set energies {}
    foreach state [logic::states {MA MB D Q}] {
        set row {}
        foreach edge {rise fall} {
            if {[moves_q $edge $state]} {
                lappend row $edge {}
                continue
            }
            set key [list $edge [logic::condition $state]]
            set values {}
            foreach s [lsearch -all $clock_slews *] {
                if {![dict exists $measured $key $s]} {
                    error "no clock pin run gave the $key edge"
                }
                lappend values [dict get $measured $key $s]
            }
            lappend row $edge $values
        }
        lappend energies $state $row
    }
    return $energies
}

# MINIMUM PULSE WIDTH
# A clock pulse of a given width either follows a capture edge (the high
# pulse after a rising capture) or leads into one (the low pulse before a
# rising capture, during which the clock chain must recover), and the cell
# must still capture new data on time. The reference is a pulse 0.9 of a gap
# wide. The clock takes the fastest constraint slew, and a pulse is never
# narrower than its own ramp. The search's offset is the width. Q starts
# low and D high, and CLK captures at t2.
proc sequential::width_ramp {} {
    return [ramp [lindex $sequential::constraint_slews 0]]
}

proc sequential::width_time {} {
    variable gap
    variable lead
    return [expr {$lead + 0.9 * $gap + 1.5 * [width_ramp]}]
}

proc sequential::width_search {edge place} {
    variable gap
    variable first_step
    return [dict create kind width edge $edge place $place modes [dict create a [dict get [edge_modes $edge] a]] \
        offset [expr {0.9 * $gap}] seed 0.3e-9 first_step $first_step floor [width_ramp]]
}

proc sequential::width_run {search name vdd} {
    variable gap
    variable largest_step
    variable constraint_load
    set ramp [width_ramp]
    set width [dict get $search offset]
    set start [expr {[dict get $search edge] eq "rise" ? 0 : 1}]
    set t2 [width_time]
    if {[dict get $search place] eq "after"} {
        set clock [list $start [expr {$t2 - $ramp / 2}] [expr {1 - $start}] $ramp \
            [expr {$t2 + $width - $ramp / 2}] $start $ramp]
    } else {
        set clock [list [expr {1 - $start}] [expr {$t2 - $width - $ramp / 2}] $start $ramp \
            [expr {$t2 - $ramp / 2}] [expr {1 - $start}] $ramp]
    }
    return [run $name $vdd $clock {1} [dict get $search modes] $constraint_load 0 [expr {$t2 + $gap}] \
        [expr {min($ramp, $largest_step)}] {v(CLK) v(q_a)}]
}

proc sequential::width_result {search path vdd} {
    variable gap
    set wave [measure::read_wave $path]
    set times [measure::column $wave time]
    set t2 [width_time]
    check_start $wave $vdd v(q_a) 0 [expr {$t2 - [width_ramp] / 2}]
    set clock_time [measure::crossing $times [measure::column $wave v(clk)] [expr {0.5 * $vdd}] \
        [dict get $search edge] [expr {max(0.0, $t2 - $gap / 4)}] [expr {$t2 + $gap / 4}]]
    set figures [after_edge $wave $vdd $clock_time [expr {$t2 + 0.95 * $gap}] v(q_a)]
    set reference [expr {[dict exists $search reference] ? [dict get $search reference] : ""}]
    return [list [judge $figures $vdd 1 $reference $clock_time] [margin $figures $vdd 1 $reference $clock_time] \
        [list $figures $clock_time]]
}

# CLK-to-Q of the full pulse.
proc sequential::width_reference {search passed result} {
    lassign $result figures clock_time
    if {!$passed || [dict get $figures last] eq ""} {
        error "the cell does not capture with a full clock pulse"
    }
    return [expr {[dict get $figures last] - $clock_time}]
}

# The namespace that serves pulse width searches to run_searches.
namespace eval sequential::width {}
proc sequential::width::reference_key {search} {
    return ""
}

proc sequential::width::search_run {search name vdd} {
    return [sequential::width_run $search $name $vdd]
}
proc sequential::width::search_result {search path vdd} {
    return [sequential::width_result $search $path $vdd]
}
proc sequential::width::reference {search passed result} {
    return [sequential::width_reference $search $passed $result]
}

# PIN CAPACITANCE
# Each input ramps up and down in turn while the others stay low, and D is
# back low before CLK moves, so Q stays low throughout.
proc sequential::capacitance_deck {folder corner netlist ports} {
    global corner_table transient_options abstol_per_volt
    set vdd [dict get $corner_table $corner vdd]
    set ramp [ramp 0.07]
    set lines [deck_header "mfab_mmff_1 pin capacitance at $corner" $corner $netlist]
    lappend lines "xdut [join $ports] mfab_mmff_1" "vvdd VDD 0 $vdd" "vvss VSS 0 0" "vsense_Q Q 0 0"
    set windows {}
    set k 0
    foreach pin {D CLK MA MB} {
        set rise [expr {(1 + 4 * $k) * 1e-9}]
        set fall [expr {$rise + 2e-9}]
        lappend windows $pin $rise $fall
        incr k
    }
    foreach {pin rise fall} $windows {
        lappend lines [format "v%s %s 0 pwl(0 0 %.6g 0 %.6g %s %.6g %s %.6g 0)" $pin $pin \
            $rise [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}]]
    }
    lappend lines ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p 17n 0 5p" "wrdata wave.txt v(D) v(CLK) v(MA) v(MB) i(vD) i(vCLK) i(vMA) i(vMB)" "quit" ".endc" ".end"
    write_deck $folder $lines
    return $windows
}

proc sequential::capacitance_result {folder vdd windows} {
    set wave [measure::read_wave [file join $folder wave.txt]]
    set result [dict create]
    foreach {pin rise fall} $windows {
        set ramp [ramp 0.07]
        set up [measure::charge $wave v$pin [expr {$rise - 0.5e-9}] [expr {$rise + 1.5e-9}] [expr {$rise + $ramp / 2}]]
        set down [expr {-[measure::charge $wave v$pin [expr {$fall - 0.5e-9}] [expr {$fall + 1.5e-9}] [expr {$fall + $ramp / 2}]]}]
        if {$up <= 0 || $down <= 0} {
            error "$pin takes no charge on one of its edges"
        }
        dict set result $pin [dict create rise [expr {$up / $vdd}] fall [expr {$down / $vdd}]]
    }
    return $result
}

# LIBERTY
# A table over the slews and loads from a dict that holds each entry under
# path, then the slew's index and the load's.
proc sequential::grid_table {values path slews loads} {
    set table {}
    foreach s [lsearch -all $slews *] {
        set line {}
        foreach l [lsearch -all $loads *] {
            lappend line [dict get $values {*}$path $s $l]
        }
        lappend table $line
    }
    return $table
}

# Delay and transition groups of one arc, whose entries the dict holds
# under path, then direction, figure (delay or slew), slew and load.
proc sequential::delay_groups {template slews loads values path} {
    set groups {}
    foreach {name key direction} {
        cell_rise delay rise rise_transition slew rise cell_fall delay fall fall_transition slew fall
    } {
        lappend groups [table_group $name $template $slews $loads [grid_table $values [concat $path $direction $key] $slews $loads] 1e9]
    }
    return $groups
}

proc sequential::constraint_template {} {
    variable constraint_slews
    return [liberty::group lu_table_template constraint_3x3 [list \
        [liberty::attribute variable_1 constrained_pin_transition] \
        [liberty::attribute variable_2 related_pin_transition] \
        [liberty::complex index_1 [list [liberty::number_list $constraint_slews]]] \
        [liberty::complex index_2 [list [liberty::number_list $constraint_slews]]]]]
}

proc sequential::constraint_group {name slews table} {
    return [table_group $name constraint_3x3 $slews $slews $table 1e9]
}

proc sequential::statetable {} {
    return [liberty::group statetable [list [liberty::quote "CLK D MA MB"] [liberty::quote IQ]] [list \
        [liberty::attribute table [liberty::quote [join {
            "R L L - : - : L" "R H L - : - : H" "R - H - : - : N"
            "F L - L : - : L" "F H - L : - : H" "F - - H : - : N"
            "L - - - : - : N" "H - - - : - : N"
        } {, }]]]]]
}

# Internal power of CLK in each state of MA, MB, D and Q. An edge that moves
# Q gets a zero, since Q's arcs carry it.
proc sequential::pin_power_groups {pin_energy} {
    variable clock_slews
    set groups {}
    foreach {state row} $pin_energy {
        set tables {}
        foreach {edge values} $row {
            if {![llength $values]} {
                lappend tables [liberty::group ${edge}_power scalar [list [liberty::complex values [list [liberty::quote 0]]]]]
                continue
            }
            lappend tables [liberty::group ${edge}_power energy_mmff_clock [list \
                [liberty::complex index_1 [list [liberty::number_list $clock_slews]]] \
                [liberty::complex values [list [liberty::number_list [lmap value $values {expr {$value * 1e12}}]]]]]]
        }
        lappend groups [liberty::group internal_power {} [concat \
            [list [liberty::attribute when [liberty::quote [logic::condition $state]]]] $tables]]
    }
    return $groups
}

# MAXIMUM LOAD
# The load at which Q's slowest slew at ss, over both edges and every mode,
# reaches the inputs' max_transition, by bisection on a log scale at the
# middle clock slew.
# The load search's range of Q's load (pF)
proc sequential::load_range {} {
    return {0.001 1.0}
}

proc sequential::max_load {run netlist ports jobs} {
    global corner_table
    variable clock_slews
    set limit [lindex $clock_slews end]
    set slew [lindex $clock_slews 3]
    set vdd [dict get $corner_table ss vdd]
    set fixture [fixture "mfab_mmff_1 load search at ss" ss $netlist $ports {a b}]
    lassign [load_range] low high
    foreach step {1 2 3 4 5 6 7 8 9 10 11 12} {
        set load [expr {sqrt($low * $high)}]
        set runs [lmap edge {rise fall} {clock_run $edge $vdd $edge $slew $load}]
        set waves [run_batches [file join $run max_load $step] $fixture $runs 1]
        set worst 0
        foreach edge {rise fall} {
            foreach {flop result} [clock_result [dict get $waves $edge] $vdd $edge $slew $load] {
                set worst [expr {max($worst, [dict get $result rise slew] * 1e9, [dict get $result fall slew] * 1e9)}]
            }
        }
        if {$worst > $limit} {
            set high $load
        } else {
            set low $load
        }
        if {$high / $low < 1.02} {
            return $low
        }
    }
    error "the load search did not close within 12 steps"
}

# CELL
# Corner, supply, netlist ports and an empty run folder of one cell's
# characterisation, as a dict of corner, netlist, jobs, vdd, ports and run.
proc sequential::setup {options cell pins} {
    global corner_table
    set corner [dict get $options -corner]
    set netlist [dict get $options -netlist]
    if {![dict exists $corner_table $corner]} {
        error "no corner $corner in the corner table"
    }
    set ports [subcircuit_ports $netlist $cell]
    foreach pin $pins {
        if {$pin ni $ports} {
            error "pin $pin is not a port of $cell in $netlist"
        }
    }
    set run [file join [file dirname [file dirname [dict get $options -out]]] run $corner $cell]
    file delete -force $run
    file mkdir $run
    return [dict create corner $corner netlist $netlist jobs [dict get $options -jobs] \
        vdd [dict get $corner_table $corner vdd] ports $ports run $run]
}

proc sequential::characterise {options} {
    variable clock_slews
    variable q_loads
    variable edges
    variable search_options
    variable pin_flops

    set setup [setup $options mfab_mmff_1 {D CLK MA MB Q VDD VSS}]
    dict with setup {}
    set pair [fixture "mfab_mmff_1 at $corner" $corner $netlist $ports {a b}]
    set single [fixture "mfab_mmff_1 constraints and pulse widths at $corner" $corner $netlist $ports {a} \
        $search_options]
    set five [fixture "mfab_mmff_1 clock pin energy at $corner" $corner $netlist $ports [dict keys $pin_flops]]

    # LEAKAGE AND CAPACITANCE
    # Leakage per input state from one operating point. The latch settles
    # into a stored value of its own choosing whatever its nodeset, and a
    # transient from set values takes tens of nanoseconds to settle its
    # floating stack nodes, so the states are the inputs' alone. In a run at
    # tt the two stored values of one input state differed by 8%.
    set leakage_folder [file join $run leakage]
    set states [logic::states {CLK D MA MB}]
    ::leakage_deck $leakage_folder "mfab_mmff_1 leakage at $corner" $corner $netlist mfab_mmff_1 $ports \
        {outputs {}} $states
    set capacitance_folder [file join $run capacitance]
    set windows [capacitance_deck $capacitance_folder $corner $netlist $ports]
    run_folders [list $leakage_folder $capacitance_folder] $jobs
    dict incr ::run_count transients
    set leakages [read_leakage [file join $leakage_folder deck.log] [llength $states]]
    set capacitance [capacitance_result $capacitance_folder $vdd $windows]

    # CLOCK TO Q
    set runs {}
    foreach slew $clock_slews s [lsearch -all $clock_slews *] {
        foreach load $q_loads l [lsearch -all $q_loads *] {
            foreach edge {rise fall} {
                lappend runs [clock_run ${edge}_s${s}_l$l $vdd $edge $slew $load]
            }
        }
    }
    set waves [run_batches [file join $run clock] $pair $runs $jobs]
    set clock [dict create]
    foreach slew $clock_slews s [lsearch -all $clock_slews *] {
        foreach load $q_loads l [lsearch -all $q_loads *] {
            foreach edge {rise fall} {
                set path [dict get $waves ${edge}_s${s}_l$l]
                if {[catch {clock_result $path $vdd $edge $slew $load} results]} {
                    error "$results (in $path)"
                }
                foreach {flop result} $results {
                    foreach direction {rise fall} {
                        foreach key {delay slew energy} {
                            set clock [keep_greater $clock [list $edge $direction $key $s $l] [dict get $result $direction $key]]
                        }
                    }
                }
            }
        }
    }

    set pin_energy [pin_table [pin_energies $run $five $vdd $jobs]]

    # CONSTRAINTS
    # Setup and hold of D for each capture edge over data slew and clock
    # slew, searched first in the mode that enables that edge alone and then
    # in mode 00 from that bracket, so that each entry is the worse of the
    # two.
    set tables [dict create]
    foreach {edge row} $edges {
        foreach kind {setup hold} {
            foreach data {rise fall} {
                lassign [dict values [edge_modes $edge]] alone dual
                dict set tables ${kind}_${edge}_${data}_ [dict create kind $kind edge $edge data $data \
                    modes [dict create a $alone] stages [list [dict create a $dual]]]
            }
        }
    }
    set values [constraint_tables $tables [file join $run constraints] $single $vdd $jobs]

    # MINIMUM PULSE WIDTH
    # A high pulse follows a rising capture or leads into a falling one, and
    # a low pulse the other way round. Each width is the wider of its two.
    set searches [dict create]
    foreach {edge row} $edges {
        foreach place {after before} {
            dict set searches ${place}_$edge [width_search $edge $place]
        }
    }
    set searches [run_searches $searches [file join $run width] $single $vdd $jobs sequential::width]
    set widths [dict create rise 0 fall 0]
    foreach {edge row} $edges {
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        dict set widths $edge [expr {max([dict get $widths $edge], [dict get $searches after_$edge pass])}]
        dict set widths $other [expr {max([dict get $widths $other], [dict get $searches before_$edge pass])}]
    }

    set max_load [given_capacitance $options mfab_mmff_1 Q {*}[load_range]]
    if {$max_load eq ""} {
        set max_load [max_load $run $netlist $ports $jobs]
    }

    # LIBERTY
    set constraint_tables [dict create]
    foreach {edge row} $edges {
        foreach kind {setup hold} {
            foreach data {rise fall} {
                dict set constraint_tables $edge $kind $data [dict get $values ${kind}_${edge}_${data}_]
            }
        }
    }
    set library [liberty_library $corner $vdd $clock $pin_energy $constraint_tables $widths $capacitance $states \
        $leakages $max_load]
    liberty::write [dict get $options -out] $library \
        "mfab_mmff_1 at $corner, written by char/sequential.tcl from $netlist"
}

proc sequential::liberty_library {corner vdd clock pin_energy constraints widths capacitance states leakages max_load} {
    global corner_table
    variable clock_slews
    variable q_loads
    variable constraint_slews
    variable edges
    set templates [list \
        [liberty::template lu_table_template delay_mmff $clock_slews $q_loads] \
        [liberty::template power_lut_template energy_mmff $clock_slews $q_loads] \
        [liberty::template power_lut_template energy_mmff_clock $clock_slews] \
        [constraint_template]]

    # PINS
    set max_slew [lindex $clock_slews end]
    set pins {}
    set width_timing [liberty::group timing {} [list \
        [liberty::attribute related_pin [liberty::quote CLK]] \
        [liberty::attribute timing_type min_pulse_width] \
        [liberty::group rise_constraint scalar [list [liberty::complex values [list [liberty::number [expr {[dict get $widths rise] * 1e9}]]]]]] \
        [liberty::group fall_constraint scalar [list [liberty::complex values [list [liberty::number [expr {[dict get $widths fall] * 1e9}]]]]]]]]
    foreach pin {D CLK MA MB} {
        set group [lindex [input_pin_group $pin [dict get $capacitance $pin] $max_slew] 3]
        if {$pin eq "CLK"} {
            lappend group [liberty::attribute clock true] $width_timing {*}[pin_power_groups $pin_energy]
        }
        if {$pin eq "D"} {
            foreach {edge row} $edges {
                foreach kind {setup hold} {
                    lappend group [liberty::group timing {} [list \
                        [liberty::attribute related_pin [liberty::quote CLK]] \
                        [liberty::attribute timing_type ${kind}_[expr {$edge eq "rise" ? "rising" : "falling"}]] \
                        [liberty::attribute when [liberty::quote [dict get $row when]]] \
                        [constraint_group rise_constraint $constraint_slews [dict get $constraints $edge $kind rise]] \
                        [constraint_group fall_constraint $constraint_slews [dict get $constraints $edge $kind fall]]]]
                }
            }
        }
        lappend pins [liberty::group pin [list $pin] $group]
    }

    set q [list [liberty::attribute direction output] \
        [liberty::attribute internal_node [liberty::quote IQ]] \
        [liberty::attribute related_power_pin VDD] \
        [liberty::attribute related_ground_pin VSS] \
        [liberty::attribute max_capacitance [liberty::number $max_load]]]
    foreach {edge row} $edges {
        set timing [concat [list [liberty::attribute related_pin [liberty::quote CLK]] \
            [liberty::attribute timing_type [expr {$edge eq "rise" ? "rising_edge" : "falling_edge"}]] \
            [liberty::attribute when [liberty::quote [dict get $row when]]]] \
            [delay_groups delay_mmff $clock_slews $q_loads $clock $edge]]
        lappend q [liberty::group timing {} $timing]
        lappend q [liberty::group internal_power {} [list \
            [liberty::attribute related_pin [liberty::quote CLK]] \
            [liberty::attribute when [liberty::quote [dict get $row when]]] \
            [table_group rise_power energy_mmff $clock_slews $q_loads [grid_table $clock [list $edge rise energy] $clock_slews $q_loads] 1e12] \
            [table_group fall_power energy_mmff $clock_slews $q_loads [grid_table $clock [list $edge fall energy] $clock_slews $q_loads] 1e12]]]
    }
    lappend pins [liberty::group pin Q $q]

    # CELL
    set cell [::cell_group mfab_mmff_1 {sites 28 inputs {CLK D MA MB}} $states $leakages [concat [list [statetable]] $pins]]
    return [liberty::library mfab_mmff_1_$corner $corner $vdd [dict get $corner_table $corner temp] $templates [list $cell]]
}

# MAIN
proc sequential::main {arguments} {
    if {[dict get [read_options $arguments] -cell] ne "mfab_mmff_1"} {
        error "char/sequential.tcl characterises mfab_mmff_1 only"
    }
    ::main $arguments sequential::characterise
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sequential::main $argv} message]} {
        report_failure $argv $message
    }
}
