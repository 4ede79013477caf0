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
    # A stepped pass from the seed doubles its step until the result turns,
    # then bisection halves the bracket to the resolution. Both are limited by
    # count.
    variable first_step 20e-12
    variable neighbour_step 5e-12
    variable step_limit 10
    variable resolution 1e-12
    variable bisect_limit 16

    # TIMING OF A RUN (s)
    # Edges are far enough apart for the slow corner's pulse and Q's largest
    # load to settle. Data far from an edge is 1.6 ns away, past the longest
    # hold at ss (1.24 ns at the slowest slews), and a constraint within
    # 0.1 ns of it is refused.
    variable gap 2e-9
    variable far 1.6e-9
    variable far_margin 0.1e-9
}

# DECKS
# One flip-flop with its mode pins on fixed sources, D and CLK as
# piecewise-linear ramps, Q on a load behind a zero-volt sense source.
proc sequential::deck {folder title corner netlist ports mode clock data load stop step {vectors {v(CLK) v(D) v(Q) i(vvdd) i(vsense_Q) i(vCLK) i(vD)}}} {
    global corner_table transient_options abstol_per_volt
    set vdd [dict get $corner_table $corner vdd]
    set lines [deck_header $title $corner $netlist]
    lappend lines "xdut [join $ports] mfab_mmff_1" "vvdd VDD 0 $vdd" "vvss VSS 0 0"
    foreach {pin level} $mode {
        lappend lines "v$pin $pin 0 [expr {$level ? $vdd : 0}]"
    }
    lappend lines "vCLK CLK 0 pwl([pwl $clock $vdd])" "vD D 0 pwl([pwl $data $vdd])" \
        "vsense_Q Q load_Q 0" "cload_Q load_Q 0 $load" \
        ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] $stop $step] \
        "wrdata wave.txt [join $vectors]" "quit" ".endc" ".end"
    write_deck $folder $lines
}

# Corners of a waveform from {start level} and a list of {time level ramp}
# changes, in volts.
proc sequential::pwl {wave vdd} {
    set points [list 0 [expr {[lindex $wave 0] * $vdd}]]
    set level [lindex $wave 0]
    foreach {time new ramp} [lrange $wave 1 end] {
        lappend points [format %.6g $time] [expr {$level * $vdd}] \
            [format %.6g [expr {$time + $ramp}]] [expr {$new * $vdd}]
        set level $new
    }
    return [join $points]
}

# Full-swing ramp of a 20% to 80% slew.
proc sequential::ramp {slew} {
    return [measure::ramp [expr {$slew * 1e-9}]]
}

# EDGE SEQUENCE
# Three capture edges of one kind at t1, t2 and t3 with the other clock edges
# half way between. D is low before t1, high from half way to t2, and low
# from half way to t3, so Q rises at t2 and falls at t3. A data change to be
# timed replaces the change before t3.
proc sequential::clock_wave {edge ramp} {
    variable gap
    set start [expr {$edge eq "rise" ? 0 : 1}]
    set wave [list $start]
    set level $start
    foreach k {1 2 3} {
        set capture [expr {$k * 2 * $gap}]
        set level [expr {1 - $level}]
        lappend wave [expr {$capture - $ramp / 2}] $level $ramp
        set level [expr {1 - $level}]
        lappend wave [expr {$capture + $gap - $ramp / 2}] $level $ramp
    }
    return $wave
}

proc sequential::capture_time {k} {
    variable gap
    return [expr {$k * 2 * $gap}]
}

# WAVEFORM FIGURES
# Q's behaviour after a capture edge: its level at the end, its last 50%
# crossing towards that level after the clock's 50% crossing, and the
# farthest it strays towards the other rail after that crossing.
proc sequential::after_edge {wave vdd clock_time until} {
    set times [measure::column $wave time]
    set q [measure::column $wave v(q)]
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

# CONSTRAINT SEARCH
# A search is a dict: kind (setup or hold), edge, data (rise or fall of D),
# slews, mode, reference CLK-to-Q, the offset of the data change from the
# capture edge, and the bracket found so far. Offsets are in seconds, later
# is positive. Setup passes early and fails late, hold the other way.
proc sequential::constraint_deck {search folder corner netlist ports} {
    variable gap
    variable far
    lassign [dict get $search slews] data_slew clock_slew
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set edge [dict get $search edge]
    set clock [clock_wave $edge $clock_ramp]
    set t2 [capture_time 2]
    set new [expr {[dict get $search data] eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    set offset [dict get $search offset]
    if {[dict get $search kind] eq "setup"} {
        # Q holds old after t1, and D goes new near t2
        set data [list $old [expr {$t2 + $offset - $data_ramp / 2}] $new $data_ramp]
    } else {
        # Q holds new after t1, D goes old well before t2, and new again near t2
        set data [list $new [expr {$t2 - $far - $data_ramp / 2}] $old $data_ramp \
            [expr {$t2 + $offset - $data_ramp / 2}] $new $data_ramp]
    }
    set stop [expr {$t2 + $gap}]
    deck $folder "mfab_mmff_1 [dict get $search kind] [dict get $search data] at CLK [dict get $search edge], offset [format %.4g $offset]" \
        $corner $netlist $ports [dict get $search mode] $clock $data 2e-15 $stop [expr {min($clock_ramp, 20e-12)}]
    return $stop
}

proc sequential::constraint_result {search folder vdd} {
    variable gap
    set wave [measure::read_wave [file join $folder wave.txt]]
    set times [measure::column $wave time]
    set clock_time [measure::crossing $times [measure::column $wave v(clk)] [expr {0.5 * $vdd}] \
        [dict get $search edge] [expr {[capture_time 2] - $gap / 2}] [expr {[capture_time 2] + $gap / 4}]]
    set new [expr {[dict get $search data] eq "rise" ? 1 : 0}]
    set wanted [expr {[dict get $search kind] eq "setup" ? $new : 1 - $new}]
    set figures [after_edge $wave $vdd $clock_time [expr {[capture_time 2] + $gap * 0.95}]]
    return [list [judge $figures $vdd $wanted [dict get $search reference] $clock_time] $figures $clock_time]
}

# One step of a search from the result of its last run. Returns the search
# with its next offset, or with done set.
proc sequential::advance {search passed} {
    variable first_step
    variable step_limit
    variable resolution
    variable bisect_limit
    set kind [dict get $search kind]
    set offset [dict get $search offset]
    # a pass lies on the early side for setup and the late side for hold
    set good_side [expr {$kind eq "setup" ? -1 : 1}]
    if {$passed} {
        dict set search pass $offset
    } else {
        dict set search fail $offset
    }
    if {![dict exists $search pass] || ![dict exists $search fail]} {
        dict incr search steps
        if {[dict get $search steps] > $step_limit} {
            error "no bracket after $step_limit steps"
        }
        set start [expr {[dict exists $search first_step] ? [dict get $search first_step] : $first_step}]
        set step [expr {$start * 2 ** ([dict get $search steps] - 1)}]
        # towards a fail from a pass, towards a pass from a fail
        set direction [expr {$passed ? -$good_side : $good_side}]
        dict set search offset [expr {$offset + $direction * $step}]
        return $search
    }
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    if {abs($pass - $fail) <= $resolution} {
        dict set search done 1
        return $search
    }
    dict incr search bisections
    if {[dict get $search bisections] > $bisect_limit} {
        error "bisection left [format %.4g $pass] to [format %.4g $fail] after $bisect_limit steps"
    }
    dict set search offset [expr {($pass + $fail) / 2}]
    return $search
}

# Seed of a point from the points already found in its table: the middle
# for a point beside it, and row plus column less the middle for a corner.
proc sequential::seed {searches table ij} {
    lassign [split $ij ""] i j
    set middle [dict get $searches ${table}11 pass]
    if {$i == 1 || $j == 1} {
        return $middle
    }
    return [expr {[dict get $searches ${table}${i}1 pass] + [dict get $searches ${table}1$j pass] - $middle}]
}

# CONSTRAINT TABLES
# Each named table, with its kind, edge, data and mode, gets a search at
# every point of the 3 by 3 grid of data and clock slews. The middle point
# of each table goes first from a seed at the edge. The four points beside
# it start from its result, and the four corners from the sum of their row
# and column neighbours less the middle, each with a finer first step.
# Returns the values of each table by name.
proc sequential::constraint_tables {tables run corner netlist ports vdd jobs countName {space sequential}} {
    upvar 1 $countName count
    variable constraint_slews
    variable far
    variable neighbour_step
    set searches [dict create]
    dict for {table spec} $tables {
        foreach data_slew $constraint_slews i {0 1 2} {
            foreach clock_slew $constraint_slews j {0 1 2} {
                dict set searches $table$i$j [dict merge $spec [dict create slews [list $data_slew $clock_slew] \
                    reference "" offset [expr {[dict get $spec kind] eq "setup" ? -$far : $far}] seed 0.0]]
            }
        }
    }
    set folder [file join $run constraints]
    foreach round {{11} {01 10 12 21} {00 02 20 22}} {
        set batch [dict create]
        foreach ij $round {
            dict for {name search} $searches {
                if {[string range $name end-1 end] ne $ij} {
                    continue
                }
                if {$ij ne "11"} {
                    dict set search seed [seed $searches [string range $name 0 end-2] $ij]
                    dict set search first_step $neighbour_step
                }
                dict set batch $name $search
            }
        }
        set searches [dict merge $searches [run_searches $batch $folder $corner $netlist $ports $vdd $jobs count $space]]
    }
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

# CLK-to-Q of the first run, whose data is far from the edge.
proc sequential::reference {search passed figures clock_time} {
    if {!$passed || [dict get $figures last] eq ""} {
        error "the cell does not work with the data far from the edge"
    }
    return [expr {[dict get $figures last] - $clock_time}]
}

# Liberty's figure: setup is the time before the edge that data must be
# stable, so the latest passing change, negated; hold is the earliest passing
# change after the edge.
proc sequential::constraint_value {search} {
    variable far
    variable far_margin
    set pass [dict get $search pass]
    if {abs($pass) > $far - $far_margin} {
        error "a [dict get $search kind] change at [format %.4g $pass] s lies near the reference's data at $far s"
    }
    return [expr {[dict get $search kind] eq "setup" ? -$pass : $pass}]
}

# Runs every search in rounds: each round runs the next deck of every search
# that is not done, at most jobs at a time, and counts the runs. Space names
# the namespace whose constraint_deck, constraint_result and reference serve
# the cell.
proc sequential::run_searches {searches run corner netlist ports vdd jobs countName {space sequential}} {
    upvar 1 $countName count
    set round 0
    while {1} {
        set folders {}
        set open {}
        dict for {name search} $searches {
            if {[dict exists $search done]} {
                continue
            }
            set folder [file join $run $name]
            file delete -force $folder
            ${space}::constraint_deck $search $folder $corner $netlist $ports
            lappend folders $folder
            lappend open $name
        }
        if {![llength $open]} {
            break
        }
        run_folders $folders $jobs
        incr count [llength $folders]
        foreach name $open {
            set search [dict get $searches $name]
            set folder [file join $run $name]
            if {[catch {${space}::constraint_result $search $folder $vdd} result]} {
                error "$name: $result (in $folder)"
            }
            lassign $result passed figures clock_time
            if {![dict exists $search started]} {
                # the first run, with the data far away, must pass and gives the reference
                if {[catch {${space}::reference $search $passed $figures $clock_time} reference]} {
                    error "$name: $reference (in $folder)"
                }
                dict set search reference $reference
                dict set search started 1
                dict set search offset [dict get $search seed]
            } elseif {[catch {advance $search $passed} search]} {
                error "$name: $search"
            }
            dict set searches $name $search
        }
        incr round
    }
    return $searches
}

# CLK TO Q
# One deck holds a flip-flop for every capture edge in every mode that its
# when condition allows, each on its own supply and load. Each edge kind has
# its own clock with three capture edges at t1, t2 and t3. D goes high half a
# span before t2 and low half a span before t3, after the other clock edge,
# so Q rises at t2 and falls at t3 in either mode.
proc sequential::clock_deck {folder corner netlist ports slew load} {
    global corner_table transient_options abstol_per_volt drive_resistance self_capacitance
    variable gap
    variable edges
    set vdd [dict get $corner_table $corner vdd]
    set ramp [ramp $slew]
    set farads [expr {$load * 1e-12}]
    set settle [expr {10 * $drive_resistance * ($farads + $self_capacitance)}]
    set span [expr {max($gap, $ramp + $settle)}]
    set captures [lmap k {1 2 3} {expr {$k * 2 * $span}}]
    lassign $captures t1 t2 t3
    set lines [deck_header "mfab_mmff_1 CLK to Q, slew $slew ns, load $load pF at $corner" $corner $netlist]
    set vectors {}
    foreach {edge row} $edges {
        set level [expr {$edge eq "rise" ? 0 : 1}]
        set clock [list $level]
        foreach capture $captures {
            set level [expr {1 - $level}]
            lappend clock [expr {$capture - $ramp / 2}] $level $ramp
            set level [expr {1 - $level}]
            lappend clock [expr {$capture + $span - $ramp / 2}] $level $ramp
        }
        lappend lines "vclk_$edge clk_$edge 0 pwl([pwl $clock $vdd])"
        lappend vectors v(clk_$edge)
    }
    lappend lines "vD D 0 pwl([pwl [list 0 [expr {$t2 - $span / 2}] 1 50e-12 [expr {$t3 - $span / 2}] 0 50e-12] $vdd])"
    set flops {}
    set k 0
    foreach {edge row} $edges {
        foreach mode [dict get $row modes] {
            set map [dict create D D CLK clk_$edge MA ma$k MB mb$k Q q$k VDD vdd$k VSS 0]
            lappend lines "x$k [join [lmap port $ports {dict get $map $port}]] mfab_mmff_1" \
                "vvdd$k vdd$k 0 $vdd" "vsense$k q$k load$k 0" "cload$k load$k 0 $farads"
            foreach {pin level} $mode {
                lappend lines "v[string tolower $pin]$k [string tolower $pin]$k 0 [expr {$level ? $vdd : 0}]"
            }
            lappend vectors v(q$k) i(vvdd$k) i(vsense$k)
            lappend flops [list $edge $mode $k]
            incr k
        }
    }
    set stop [expr {$t3 + $span}]
    set step [expr {max($ramp, $settle / 10) / 10}]
    lappend lines ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] $stop $step] \
        "wrdata wave.txt [join $vectors]" "quit" ".endc" ".end"
    write_deck $folder $lines
    return [list $flops [list $t2 $t3 $span]]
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
proc sequential::clock_result {folder vdd flops times} {
    lassign $times t2 t3 span
    set wave [measure::read_wave [file join $folder wave.txt]]
    set results {}
    foreach flop $flops {
        lassign $flop edge mode k
        set result [dict create]
        foreach {direction capture} [list rise $t2 fall $t3] {
            set from [expr {$capture - $span / 2 + 0.1e-9}]
            set to [expr {$capture + $span * 0.95}]
            set measured [measure::edge $wave clk_$edge q$k $vdd $from $to]
            if {[dict get $measured direction] ne $direction} {
                error "Q of the $edge capture in mode $mode moves the wrong way at the $direction capture"
            }
            set middle [dict get $measured input_time]
            set supply [measure::charge $wave vvdd$k $from $to $middle]
            if {$direction eq "rise"} {
                set supply [expr {$supply - [measure::load_charge $wave vsense$k $from $to]}]
            }
            dict set result $direction [dict create delay [dict get $measured delay] \
                slew [dict get $measured slew] energy [expr {$supply * $vdd}]]
        }
        lappend results $flop $result
    }
    return $results
}

# MINIMUM PULSE WIDTH
# A clock pulse of a given width either follows a capture edge (the high
# pulse after a rising capture) or leads into one (the low pulse before a
# rising capture, during which the clock chain must recover), and the cell
# must still capture new data on time. The reference is a pulse 0.9 of a gap
# wide. The clock takes the fastest constraint slew, and a pulse is never
# narrower than its own ramp.
proc sequential::width_ramp {} {
    return [ramp [lindex $sequential::constraint_slews 0]]
}

proc sequential::width_deck {folder corner netlist ports edge mode place width} {
    variable gap
    set ramp [width_ramp]
    set start [expr {$edge eq "rise" ? 0 : 1}]
    set t1 [capture_time 1]
    set t2 [capture_time 2]
    if {$place eq "after"} {
        set clock [list $start [expr {$t1 - $ramp / 2}] [expr {1 - $start}] $ramp \
            [expr {$t1 + $gap - $ramp / 2}] $start $ramp \
            [expr {$t2 - $ramp / 2}] [expr {1 - $start}] $ramp \
            [expr {$t2 + $width - $ramp / 2}] $start $ramp]
    } else {
        set clock [list $start [expr {$t1 - $ramp / 2}] [expr {1 - $start}] $ramp \
            [expr {$t2 - $width - $ramp / 2}] $start $ramp \
            [expr {$t2 - $ramp / 2}] [expr {1 - $start}] $ramp]
    }
    set data [list 0 [expr {$t1 + $gap / 2}] 1 50e-12]
    set stop [expr {$t2 + $gap}]
    deck $folder "mfab_mmff_1 CLK pulse of [format %.4g $width] s $place a $edge capture edge" \
        $corner $netlist $ports $mode $clock $data 2e-15 $stop [expr {min($ramp, 20e-12)}]
}

proc sequential::width_result {folder vdd edge} {
    variable gap
    set wave [measure::read_wave [file join $folder wave.txt]]
    set times [measure::column $wave time]
    set t2 [capture_time 2]
    set clock_time [measure::crossing $times [measure::column $wave v(clk)] [expr {0.5 * $vdd}] $edge \
        [expr {$t2 - $gap / 4}] [expr {$t2 + $gap / 4}]]
    return [list [after_edge $wave $vdd $clock_time [expr {$t2 + 0.95 * $gap}]] $clock_time]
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

# MAXIMUM LOAD
# The load at which Q's slowest slew at ss, over both edges and every mode,
# reaches the inputs' max_transition, by bisection on a log scale at the
# middle clock slew.
proc sequential::max_load {run netlist ports jobs countName} {
    upvar 1 $countName count
    global corner_table
    variable clock_slews
    set limit [lindex $clock_slews end]
    set slew [lindex $clock_slews 3]
    set vdd [dict get $corner_table ss vdd]
    set low 0.001
    set high 1.0
    foreach step {1 2 3 4 5 6 7 8 9 10 11 12} {
        set load [expr {sqrt($low * $high)}]
        set folder [file join $run max_load]
        file delete -force $folder
        lassign [clock_deck $folder ss $netlist $ports $slew $load] flops times
        run_folders [list $folder] 1
        incr count
        set worst 0
        foreach {flop result} [clock_result $folder $vdd $flops $times] {
            set worst [expr {max($worst, [dict get $result rise slew] * 1e9, [dict get $result fall slew] * 1e9)}]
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

    set setup [setup $options mfab_mmff_1 {D CLK MA MB Q VDD VSS}]
    dict with setup {}
    set count 0

    # CLOCK TO Q, LEAKAGE, CAPACITANCE
    set folders {}
    set points {}
    foreach slew $clock_slews s [lsearch -all $clock_slews *] {
        foreach load $q_loads l [lsearch -all $q_loads *] {
            set folder [file join $run clock_s${s}_l$l]
            lassign [clock_deck $folder $corner $netlist $ports $slew $load] flops times
            lappend folders $folder
            lappend points [list $s $l $flops $times $folder]
        }
    }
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
    lappend folders $leakage_folder $capacitance_folder
    run_folders $folders $jobs
    incr count [llength $folders]

    set clock [dict create]
    foreach point $points {
        lassign $point s l flops times folder
        if {[catch {clock_result $folder $vdd $flops $times} results]} {
            error "$results (in $folder)"
        }
        foreach {flop result} $results {
            set edge [lindex $flop 0]
            foreach direction {rise fall} {
                foreach key {delay slew energy} {
                    set clock [keep_greater $clock [list $edge $direction $key $s $l] [dict get $result $direction $key]]
                }
            }
        }
    }

    set leakages [read_leakage [file join $leakage_folder deck.log] [llength $states]]
    set capacitance [capacitance_result $capacitance_folder $vdd $windows]

    # CONSTRAINTS
    # Setup and hold of D for each capture edge, in the mode that enables that
    # edge alone, over data slew and clock slew.
    set tables [dict create]
    foreach {edge row} $edges {
        foreach kind {setup hold} {
            foreach data {rise fall} {
                dict set tables ${kind}_${edge}_${data}_ [dict create \
                    kind $kind edge $edge data $data mode [lindex [dict get $row modes] 0]]
            }
        }
    }
    set values [constraint_tables $tables $run $corner $netlist $ports $vdd $jobs count]

    # MINIMUM PULSE WIDTH
    # A high pulse follows a rising capture or leads into a falling one, and
    # a low pulse the other way round. Each width is the wider of its two.
    set widths [dict create rise 0 fall 0]
    foreach {edge row} $edges {
        set mode [lindex [dict get $row modes] 0]
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        set after [pulse_width $run $corner $netlist $ports $edge $mode after $vdd $jobs count]
        set before [pulse_width $run $corner $netlist $ports $edge $mode before $vdd $jobs count]
        dict set widths $edge [expr {max([dict get $widths $edge], $after)}]
        dict set widths $other [expr {max([dict get $widths $other], $before)}]
    }

    set max_load [max_load $run $netlist $ports $jobs count]

    # LIBERTY
    set constraint_tables [dict create]
    foreach {edge row} $edges {
        foreach kind {setup hold} {
            foreach data {rise fall} {
                dict set constraint_tables $edge $kind $data [dict get $values ${kind}_${edge}_${data}_]
            }
        }
    }
    set library [liberty_library $corner $vdd $clock $constraint_tables $widths $capacitance $states \
        $leakages $max_load]
    liberty::write [dict get $options -out] $library \
        "mfab_mmff_1 at $corner, written by char/sequential.tcl from $netlist"
    return $count
}

# CLK-to-Q of a full pulse, and the judgement of a narrower one against it.
proc sequential::width_reference {figures clock_time} {
    if {[dict get $figures last] eq ""} {
        error "Q does not move"
    }
    return [expr {[dict get $figures last] - $clock_time}]
}

proc sequential::width_judge {figures vdd reference clock_time} {
    return [judge $figures $vdd 1 $reference $clock_time]
}

# Smallest pulse after a capture edge that still captures on time, by the
# same stepped search and bisection as the constraints, from the full pulse.
proc sequential::width_trial {folder corner netlist ports edge mode place vdd width} {
    file delete -force $folder
    width_deck $folder $corner $netlist $ports $edge $mode $place $width
    run_folders [list $folder] 1
    return [width_result $folder $vdd $edge]
}

proc sequential::pulse_width {run corner netlist ports edge mode place vdd jobs countName {space sequential}} {
    upvar 1 $countName count
    variable gap
    variable first_step
    variable step_limit
    variable resolution
    variable bisect_limit
    set folder [file join $run width_${place}_$edge]
    set arguments [list $folder $corner $netlist $ports $edge $mode $place $vdd]
    set width [expr {0.9 * $gap}]
    lassign [${space}::width_trial {*}$arguments $width] figures clock_time
    incr count
    if {[catch {${space}::width_reference $figures $clock_time} reference]
            || ![${space}::width_judge $figures $vdd $reference $clock_time]} {
        error "the cell does not capture with a full clock pulse (in $folder)"
    }
    set pass $width
    set width 0.3e-9
    set step $first_step
    for {set k 0} {1} {incr k} {
        if {$k == $step_limit} {
            error "no failing pulse width after $step_limit steps"
        }
        lassign [${space}::width_trial {*}$arguments $width] figures clock_time
        incr count
        if {![${space}::width_judge $figures $vdd $reference $clock_time]} {
            set fail $width
            break
        }
        set pass $width
        set floor [${space}::width_ramp]
        if {$width <= $floor} {
            error "the cell still captures with a pulse as narrow as its ramp"
        }
        set width [expr {max($width - $step, $floor)}]
        set step [expr {2 * $step}]
    }
    for {set k 0} {$pass - $fail > $resolution} {incr k} {
        if {$k == $bisect_limit} {
            error "pulse width bisection did not close after $bisect_limit steps"
        }
        set width [expr {($pass + $fail) / 2}]
        lassign [${space}::width_trial {*}$arguments $width] figures clock_time
        incr count
        if {[${space}::width_judge $figures $vdd $reference $clock_time]} {
            set pass $width
        } else {
            set fail $width
        }
    }
    return $pass
}

proc sequential::liberty_library {corner vdd clock constraints widths capacitance states leakages max_load} {
    global corner_table
    variable clock_slews
    variable q_loads
    variable constraint_slews
    variable edges
    set variables [list [liberty::attribute variable_1 input_net_transition] \
        [liberty::attribute variable_2 total_output_net_capacitance] \
        [liberty::complex index_1 [list [liberty::number_list $clock_slews]]] \
        [liberty::complex index_2 [list [liberty::number_list $q_loads]]]]
    set templates [list \
        [liberty::group lu_table_template delay_mmff $variables] \
        [liberty::group power_lut_template energy_mmff $variables] \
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
            lappend group [liberty::attribute clock true] $width_timing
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
