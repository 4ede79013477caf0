source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval constraint {
    # THE ONE DEFINITION
    # Captured: Q ends within 10% of its new rail. Standing still: no glitch
    # past half the swing. On time: the last 50% crossing of Q comes within 5%
    # of the CLK-to-Q delay with the data far from the edge.
    variable end_margin 0.10
    variable glitch_limit 0.5
    variable late_limit 0.05

    # CHECK POINTS
    # middle entry, safe margin, shortfall
    variable point {1 1}
    variable margin 2e-12
    variable short 0.30

    # SWEEP
    variable sweep_table {setup_rising rise_constraint}
    variable sweep_span 20
    variable sweep_step 1e-12
    variable sweep_tolerance 2e-12

    # TABLES
    variable timing_types {setup_rising hold_rising setup_falling hold_falling}
    variable constraints {rise_constraint fall_constraint}
    variable edges {
        rising  {clock rise when !MA mode 01}
        falling {clock fall when !MB mode 10}
    }
    variable cell mfab_mmff_1
    variable pins {D CLK MA MB Q VDD VSS}

    # MODES
    # Each point runs in the single-edge mode of its edge and in mode 00, on
    # two flip-flops that share CLK and D. A table entry is the worse of the
    # two, so it must work in both and be disturbed short of it in one.
    variable modes {
        00 {MA 0 MB 0}
        01 {MA 0 MB 1}
        10 {MA 1 MB 0}
    }
    variable dual 00

    # TIMING OF A RUN (s)
    # Capture edges at first and a period later, each followed half a period
    # later by the other edge, which must capture nothing in the single-edge
    # mode. The load is the one the constraint tables are characterised with.
    # Data far from an edge is 1.6 ns away, past the longest hold at ss
    # (about 1.24 ns at the slowest slews).
    variable first 1e-9
    variable half_period 3e-9
    variable far 1.6e-9
    variable settle 1e-9
    # The other edge before the judged capture captures in mode 00, so every
    # change of D keeps this far behind it, past the longest hold at ss.
    variable clear 1.3e-9
    variable load 2e-15
    variable max_step 10e-12

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc constraint::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# LIBERTY
# Tokens are {text line}. A node is {group NAME ARGUMENTS CHILDREN},
# {attribute NAME VALUE} or {complex NAME ARGUMENTS}, without quotes.
proc constraint::liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    if {[string first /* $text] >= 0} {
        error "a comment is never closed"
    }
    regsub -all {\\\r?\n} $text { } text
    set tokens {}
    set line 1
    set position 0
    foreach match [regexp -all -inline -indices {"[^"]*"|"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lassign $match start end
        incr line [regexp -all \n [string range $text $position $start]]
        set position [expr {$start + 1}]
        set token [string range $text $start $end]
        if {$token eq "\""} {
            error "line $line: a string is never closed"
        }
        incr line [regexp -all \n $token]
        set position [expr {$end + 1}]
        lappend tokens [list $token $line]
    }
    return $tokens
}

proc constraint::unquote {text} {
    if {[string length $text] >= 2 && [string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        return [string range $text 1 end-1]
    }
    return $text
}

proc constraint::liberty_statements {tokens indexName} {
    upvar 1 $indexName index
    set statements {}
    set count [llength $tokens]
    while {$index < $count && [lindex $tokens $index 0] ne "\}"} {
        lassign [lindex $tokens $index] name line
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "line $line: expected a name, found '$name'"
        }
        incr index
        lassign [lindex $tokens $index] next line
        if {$next eq ":"} {
            incr index
            lassign [lindex $tokens $index] value line
            if {$value eq "" || [string first $value "()\{\}:;,"] >= 0} {
                error "line $line: attribute $name has no value"
            }
            incr index
            liberty_expect $tokens index ";" "after attribute $name"
            lappend statements [list attribute $name [unquote $value]]
        } elseif {$next eq "("} {
            incr index
            set arguments {}
            set separated 1
            while {1} {
                lassign [lindex $tokens $index] argument line
                if {$argument eq ")"} {
                    break
                }
                if {$argument eq "" || [string first $argument "(\{\}:;"] >= 0} {
                    error "line $line: the arguments of $name are not closed"
                }
                if {$argument eq ","} {
                    set separated 1
                } elseif {!$separated} {
                    error "line $line: a comma is missing between the arguments of $name"
                } else {
                    lappend arguments [unquote $argument]
                    set separated 0
                }
                incr index
            }
            incr index
            if {[lindex $tokens $index 0] eq "\{"} {
                incr index
                set children [liberty_statements $tokens index]
                liberty_expect $tokens index "\}" "to close group $name"
                lappend statements [list group $name $arguments $children]
            } else {
                liberty_expect $tokens index ";" "after $name (...)"
                lappend statements [list complex $name $arguments]
            }
        } else {
            error "line $line: expected ':' or '(' after $name, found '$next'"
        }
    }
    return $statements
}

proc constraint::liberty_expect {tokens indexName token where} {
    upvar 1 $indexName index
    lassign [lindex $tokens $index] found line
    if {$found ne $token} {
        if {$found eq ""} {
            error "the file ends where '$token' belongs $where"
        }
        error "line $line: expected '$token' $where, found '$found'"
    }
    incr index
}

proc constraint::read_liberty {path} {
    if {![file exists $path]} {
        error "there is no Liberty file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {
        set tokens [liberty_tokens $text]
        set index 0
        set statements [liberty_statements $tokens index]
        if {$index != [llength $tokens]} {
            lassign [lindex $tokens $index] found line
            error "line $line: '$found' closes nothing"
        }
        if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group" || [lindex $statements 0 1] ne "library"} {
            error "the file does not hold exactly one library group"
        }
    } message]} {
        error "$path is garbled: $message"
    }
    return [lindex $statements 0]
}

# children by kind, name and first argument
proc constraint::children {node kind name {argument ""}} {
    set found {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq $kind && [lindex $child 1] eq $name
            && ($argument eq "" || [lindex $child 2 0] eq $argument)} {
            lappend found $child
        }
    }
    return $found
}

proc constraint::attribute {node name where} {
    set found [children $node attribute $name]
    if {[llength $found] != 1} {
        error "$where has [llength $found] $name attributes, not one"
    }
    return [lindex $found 0 2]
}

proc constraint::one {found what} {
    if {[llength $found] == 0} {
        error "no $what"
    }
    if {[llength $found] > 1} {
        error "[llength $found] copies of $what"
    }
    return [lindex $found 0]
}

proc constraint::numbers {arguments what} {
    set numbers {}
    foreach argument $arguments {
        foreach word [split $argument ,] {
            set word [string trim $word]
            if {![is_number $word]} {
                error "$what holds '$word', which is not a number"
            }
            lappend numbers [expr {double($word)}]
        }
    }
    return $numbers
}

# middle entries and slews in seconds, by timing type and constraint
proc constraint::read_tables {path} {
    variable cell
    variable timing_types
    variable constraints
    variable edges
    set library [read_liberty $path]
    if {[catch {
        set unit [attribute $library time_unit "the library"]
        if {$unit ne "1ns"} {
            error "its time unit is $unit, not 1ns"
        }
        set voltage [attribute $library nom_voltage "the library"]
        set temperature [attribute $library nom_temperature "the library"]
        if {![is_number $voltage] || ![is_number $temperature]} {
            error "its nominal voltage '$voltage' or temperature '$temperature' is not a number"
        }
        set found [children $library group cell $cell]
        if {![llength $found]} {
            error "it holds no cell $cell"
        }
        set cell_node [one $found "cell $cell"]
        set pin [one [children $cell_node group pin D] "pin D in cell $cell"]
        set tables [dict create]
        foreach type $timing_types {
            set matches {}
            foreach timing [children $pin group timing] {
                if {[children $timing attribute timing_type] ne "" && [attribute $timing timing_type "a timing of pin D"] eq $type} {
                    lappend matches $timing
                }
            }
            set timing [one $matches "$type timing on pin D of $cell"]
            set related [attribute $timing related_pin "$type on pin D"]
            if {$related ne "CLK"} {
                error "$type on pin D is related to $related, not CLK"
            }
            set when [attribute $timing when "$type on pin D"]
            set wanted [dict get $edges [lindex [split $type _] 1] when]
            if {$when ne $wanted} {
                error "$type on pin D holds when \"$when\", not \"$wanted\""
            }
            foreach constraint $constraints {
                set table [one [children $timing group $constraint] "$constraint in $type on pin D of $cell"]
                dict set tables $type $constraint [read_table $library $table "$type $constraint"]
            }
        }
    } message]} {
        error "$path: $message"
    }
    return [dict create voltage [expr {double($voltage)}] temperature [expr {double($temperature)}] tables $tables]
}

proc constraint::read_table {library table what} {
    variable point
    set name [lindex $table 2 0]
    set template [one [children $library group lu_table_template $name] "lu_table_template $name for $what"]
    foreach {variable wanted} {variable_1 constrained_pin_transition variable_2 related_pin_transition} {
        set found [attribute $template $variable "template $name"]
        if {$found ne $wanted} {
            error "template $name has $variable $found, not $wanted"
        }
    }
    set indices {}
    foreach key {index_1 index_2} {
        set source [children $table complex $key]
        if {![llength $source]} {
            set source [children $template complex $key]
        }
        set index [numbers [lindex [one $source "$key of $what"] 2] "$key of $what"]
        if {[llength $index] != 3} {
            error "$what has [llength $index] points in $key, not 3"
        }
        foreach slew $index {
            if {$slew <= 0} {
                error "$what has a slew of $slew in $key"
            }
        }
        lappend indices $index
    }
    set rows [lindex [one [children $table complex values] "values in $what"] 2]
    if {[llength $rows] != 3} {
        error "$what has [llength $rows] rows, not 3"
    }
    set values {}
    foreach row $rows {
        set entries [numbers [list $row] $what]
        if {[llength $entries] != 3} {
            error "$what has a row of [llength $entries] entries, not 3"
        }
        lappend values $entries
    }
    lassign $point i j
    return [dict create \
        value [expr {[lindex $values $i $j] * 1e-9}] \
        data_slew [expr {[lindex $indices 0 $i] * 1e-9}] \
        clock_slew [expr {[lindex $indices 1 $j] * 1e-9}]]
}

proc constraint::check_corner {library corner path} {
    global corner_table
    if {![dict exists $corner_table $corner]} {
        error "no corner $corner in the corner table"
    }
    set vdd [dict get $corner_table $corner vdd]
    set temp [dict get $corner_table $corner temp]
    if {abs([dict get $library voltage] - $vdd) > 1e-6 || abs([dict get $library temperature] - $temp) > 1e-6} {
        error [format "%s is characterised at %g V and %g C, not at the %s corner's %g V and %g C" \
            $path [dict get $library voltage] [dict get $library temperature] $corner $vdd $temp]
    }
}

# NETLIST
proc constraint::netlist_ports {path} {
    variable cell
    variable pins
    set ports [::subcircuit_ports $path $cell]
    if {[lsort $ports] ne [lsort $pins]} {
        error "$cell in $path has the ports [join $ports], not [join $pins]"
    }
    return $ports
}

# STIMULUS
# full-swing ramp of a 20% to 80% slew
proc constraint::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc constraint::times {} {
    variable first
    variable half_period
    variable settle
    set second [expr {$first + 2 * $half_period}]
    return [dict create first $first second $second stop [expr {$second + $half_period + $settle}]]
}

# PWL corners from {centre level} changes
proc constraint::pwl {start changes ramp vdd} {
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    set previous 0
    foreach {centre new} $changes {
        set begin [expr {$centre - $ramp / 2}]
        if {$begin <= $previous} {
            error [format "a change at %.4g ns overlaps the one before it" [expr {$centre * 1e9}]]
        }
        lappend points [format %.9g $begin] [expr {$level * $vdd}] \
            [format %.9g [expr {$centre + $ramp / 2}]] [expr {$new * $vdd}]
        set previous [expr {$centre + $ramp / 2}]
        set level $new
    }
    return [join $points]
}

# Levels of Q before and after the capture edge, and the changes of D.
# Setup: Q holds old, D goes new near the edge, Q must take new.
# Hold: Q holds new, D goes old far before the edge and new again near it,
# Q must take old and keep it.
proc constraint::data_changes {run} {
    variable far
    set second [dict get [times] second]
    set new [expr {[dict get $run data] eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    set change [expr {$second + [dict get $run offset]}]
    if {[dict get $run kind] eq "setup"} {
        return [dict create start $old changes [list $change $new] before $old wanted $new]
    }
    return [dict create start $new changes [list [expr {$second - $far}] $old $change $new] before $new wanted $old]
}

# the single-edge mode of an edge, then mode 00
proc constraint::run_modes {edge} {
    variable edges
    variable dual
    return [list [dict get $edges $edge mode] $dual]
}

# End of each mode's judging window. The single-edge flip-flop is judged past
# the other edge after the capture. That edge captures D again in mode 00, so
# the mode 00 flip-flop is judged up to the start of its ramp.
proc constraint::ends {run} {
    variable half_period
    set times [times]
    lassign [run_modes [dict get $run edge]] single dual
    set close [expr {[dict get $times second] + $half_period - [ramp [dict get $run clock_slew]] / 2}]
    return [dict create $single [dict get $times stop] $dual $close]
}

# A run is a dict: kind (setup or hold), edge (rising or falling), data
# (rise or fall, the direction of the timed change of D), data_slew and
# clock_slew (20% to 80%), and offset, the time from the clock's 50% crossing
# to D's, later positive.
proc constraint::deck {folder corner netlist ports run} {
    global corner_table transient_options abstol_per_volt env
    variable edges
    variable modes
    variable half_period
    variable clear
    variable load
    variable max_step
    set vdd [dict get $corner_table $corner vdd]
    set middle [expr {$vdd / 2}]
    set times [times]
    set first [dict get $times first]
    set second [dict get $times second]
    set stop [dict get $times stop]
    set clock_ramp [ramp [dict get $run clock_slew]]
    set data_ramp [ramp [dict get $run data_slew]]
    set edge [dict get $edges [dict get $run edge]]
    set capture [dict get $edge clock]

    set start [expr {$capture eq "rise" ? 0 : 1}]
    set clock {}
    foreach time [list $first $second] {
        lappend clock $time [expr {1 - $start}] [expr {$time + $half_period}] $start
    }
    set data [data_changes $run]
    # the data changes must fall between the other edges around the capture
    set before [expr {$first + $half_period}]
    set earliest [expr {$before + ($clock_ramp + $data_ramp) / 2}]
    set latest [expr {$second + $half_period - ($clock_ramp + $data_ramp) / 2}]
    foreach {time level} [dict get $data changes] {
        if {$time <= $earliest || $time >= $latest} {
            error [format "an offset of %.4g ns puts a change of D outside the run" [expr {[dict get $run offset] * 1e9}]]
        }
        if {$time - $before < $clear} {
            error [format "a change of D %.4g ns after the edge before the capture lies within %.4g ns of it, where mode 00 may still capture it" \
                [expr {($time - $before) * 1e9}] [expr {$clear * 1e9}]]
        }
    }

    set lines [deck_header [dict get $run title] $corner $netlist]
    lappend lines "vvdd VDD 0 $vdd" "vvss VSS 0 0"
    foreach mode [run_modes [dict get $run edge]] {
        set nodes [dict create D D CLK CLK MA ma_$mode MB mb_$mode Q q_$mode VDD VDD VSS VSS]
        lappend lines "xflop_$mode [join [lmap port $ports {dict get $nodes $port}]] mfab_mmff_1" \
            "cload_$mode q_$mode 0 $load"
        foreach {pin level} [dict get $modes $mode] {
            set node [string tolower $pin]_$mode
            lappend lines "v$node $node 0 [expr {$level ? $vdd : 0}]"
        }
    }
    set window [expr {$second - $half_period / 2}]
    set step [expr {min($max_step, min($clock_ramp, $data_ramp) / 10)}]
    lappend lines \
        "vCLK CLK 0 pwl([pwl $start $clock $clock_ramp $vdd])" \
        "vD D 0 pwl([pwl [dict get $data start] [dict get $data changes] $data_ramp $vdd])" \
        ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]" \
        ".control" "set num_threads=1" \
        [format "tran %.6g %.9g 0 %.6g" [expr {$step / 10}] $stop $step] \
        [format "meas tran clock_time when v(clk)=%g %s=1 from=%.9g to=%.9g" $middle $capture $window [expr {$second + $half_period / 2}]]
    # A meas that fails leaves its vector as it was, so q_last stays 0 when Q
    # never crosses its middle, and the glitch is then taken from the edge.
    dict for {mode end} [ends $run] {
        set q v(q_$mode)
        lappend lines \
            [format "meas tran q_before_%s find %s at=%.9g" $mode $q [expr {$second - $clock_ramp / 2}]] \
            [format "meas tran q_end_%s find %s at=%.9g" $mode $q $end] \
            "let q_last_$mode = 0" \
            [format "meas tran q_last_%s when %s=%g cross=last from=%.9g to=%.9g" $mode $q $middle $window $end] \
            "let glitch_from_$mode = q_last_$mode" "if q_last_$mode = 0" "let glitch_from_$mode = clock_time" "end" \
            "print glitch_from_$mode" \
            [format "meas tran q_low_%s min %s from=\$&glitch_from_%s to=%.9g" $mode $q $mode $end] \
            [format "meas tran q_high_%s max %s from=\$&glitch_from_%s to=%.9g" $mode $q $mode $end]
    }
    lappend lines "quit" ".endc" ".end"

    file delete -force $folder
    file mkdir $folder
    file copy [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# RUNNER
# at most jobs at a time, one folder each
proc constraint::run_decks {folders jobs} {
    variable finished
    variable failures
    set finished 0
    set failures {}
    set started 0
    set total [llength $folders]
    while {$finished < $started || ($started < $total && ![llength $failures])} {
        while {$started - $finished < $jobs && $started < $total && ![llength $failures]} {
            start_deck [lindex $folders $started]
            incr started
        }
        vwait [namespace current]::finished
    }
    if {[llength $failures]} {
        error [lindex $failures 0]
    }
}

proc constraint::start_deck {folder} {
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        error "ngspice does not start in $folder: $channel"
    }
    set log [open [file join $folder deck.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect_deck $channel $log $folder]
}

proc constraint::collect_deck {channel log folder} {
    variable finished
    variable failures
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "ngspice failed in $folder: $message"
    }
    close $log
    incr finished
}

# MEASUREMENT
# The figures of one flip-flop, named with its mode after an underscore, and
# the shared clock_time. Without a mode the names are bare. A q_last that
# ngspice could not find, since Q never crosses its middle in the window,
# reads as empty. Any other error or missing figure fails.
proc constraint::read_figures {path {mode ""}} {
    if {![file exists $path]} {
        error "there is no ngspice log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set suffix [expr {$mode eq "" ? "" : "_$mode"}]
    set keys [dict create clock_time clock_time]
    foreach key {q_before q_end q_last glitch_from q_low q_high} {
        dict set keys $key$suffix $key
    }
    set figures [dict create]
    set missing 0
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> name value] && [dict exists $keys $name]} {
            if {![is_number $value]} {
                error "ngspice printed '$value' for $name, which is not a number"
            }
            set key [dict get $keys $name]
            if {[dict exists $figures $key]} {
                error "ngspice printed $name twice"
            }
            dict set figures $key [expr {double($value)}]
        } elseif {[regexp {^\s*meas tran (\S+) .* failed!\s*$} $line -> name]} {
            if {$name eq "q_last$suffix"} {
                incr missing
            } elseif {![regexp {^q_last_[0-9]+$} $name]} {
                error "ngspice could not measure $name"
            }
        } elseif {[regexp {^Error: measure\s+q_last(_[0-9]+)?\s+when\(WHEN\) : out of interval\s*$} $line]} {
            continue
        } elseif {[regexp -nocase {^\s*(error|fatal)|\merror:|timestep too small|aborted|singular matrix|too many iterations|no convergence} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    if {$missing && [dict exists $figures q_last]} {
        error "ngspice printed q_last$suffix and also failed to measure it"
    }
    if {$missing} {
        dict set figures q_last ""
    }
    dict for {name key} $keys {
        if {![dict exists $figures $key]} {
            error "ngspice printed no $name"
        }
    }
    return $figures
}

# CLK-to-Q over the reference, less one
proc constraint::lateness {figures reference} {
    return [expr {([dict get $figures q_last] - [dict get $figures clock_time]) / $reference - 1}]
}

# disturbances, none when the cell works
proc constraint::judge {figures vdd wanted reference} {
    variable end_margin
    variable glitch_limit
    variable late_limit
    set disturbances {}
    set rail [expr {$wanted ? $vdd : 0.0}]
    set end [dict get $figures q_end]
    set away [expr {abs($end - $rail) / $vdd}]
    if {$away > $end_margin} {
        lappend disturbances [format "wrong value, Q ends %.1f%% of the swing from its rail" [expr {$away * 100}]]
    }
    set stray [expr {($wanted ? $end - [dict get $figures q_low] : [dict get $figures q_high] - $end) / $vdd}]
    if {$stray >= $glitch_limit} {
        lappend disturbances [format "glitch of %.3f of the swing" $stray]
    }
    if {[dict get $figures q_last] eq ""} {
        lappend disturbances "no 50% crossing of Q"
    } elseif {$reference ne ""} {
        set late [lateness $figures $reference]
        if {$late > $late_limit} {
            lappend disturbances [format "CLK-to-Q %.1f%% late" [expr {$late * 100}]]
        }
    }
    return $disturbances
}

# Q on its old level before the edge
proc constraint::check_before {figures vdd level} {
    variable end_margin
    set rail [expr {$level ? $vdd : 0.0}]
    set before [dict get $figures q_before]
    if {abs($before - $rail) > $end_margin * $vdd} {
        error [format "Q is at %.3g V before the capture edge, not at its old level, so the run tests no capture" $before]
    }
}

# CHECKS
# Offsets of the data change at which a table's value must work and must be
# disturbed. Setup passes when the change comes no later than -value, hold
# when it comes no earlier than value.
proc constraint::offsets {kind value} {
    variable margin
    variable short
    if {$kind eq "setup"} {
        return [list [expr {-$value - $margin}] [expr {-$value + $short * abs($value)}]]
    }
    return [list [expr {$value + $margin}] [expr {$value - $short * abs($value)}]]
}

proc constraint::reference_offset {kind} {
    variable far
    return [expr {$kind eq "setup" ? -$far : $far}]
}

proc constraint::table_run {type constraint entry offset title} {
    lassign [split $type _] kind edge
    return [dict create kind $kind edge $edge data [lindex [split $constraint _] 0] \
        data_slew [dict get $entry data_slew] clock_slew [dict get $entry clock_slew] offset $offset \
        title "mfab_mmff_1 $type $constraint, $title, D at [format %+.4g [expr {$offset * 1e9}]] ns"]
}

# figures and disturbances of one flip-flop in one run
proc constraint::outcome {folder vdd run mode reference} {
    if {[catch {
        set figures [read_figures [file join $folder deck.log] $mode]
        set data [data_changes $run]
        check_before $figures $vdd [dict get $data before]
        set disturbances [judge $figures $vdd [dict get $data wanted] $reference]
    } message]} {
        error "$message (in $folder, mode $mode)"
    }
    return [list $figures $disturbances]
}

proc constraint::reference_delay {folder vdd run mode} {
    lassign [outcome $folder $vdd $run $mode ""] figures disturbances
    if {[llength $disturbances]} {
        error "the cell does not work in mode $mode with the data far from the edge: [join $disturbances {, }] (in $folder)"
    }
    return [expr {[dict get $figures q_last] - [dict get $figures clock_time]}]
}

# Problems of a point from the disturbances of each mode at the safe and the
# short offset, given as mode {works LIST short LIST}.
proc constraint::problems {outcomes} {
    if {![dict size $outcomes]} {
        error "no mode was judged"
    }
    set problems {}
    set disturbed 0
    dict for {mode outcome} $outcomes {
        if {[llength [dict get $outcome works]]} {
            lappend problems "disturbed 2 ps on the safe side of the Liberty value in mode $mode"
        }
        if {[llength [dict get $outcome short]]} {
            incr disturbed
        }
    }
    if {!$disturbed} {
        lappend problems "not disturbed 30% short of the Liberty value in either mode"
    }
    return $problems
}

proc constraint::describe {figures disturbances reference} {
    if {[llength $disturbances]} {
        return "disturbed ([join $disturbances {, }])"
    }
    set percent [format %.1f [expr {[lateness $figures $reference] * 100}]]
    if {$percent == 0} {
        set percent 0.0
    }
    return "works (CLK-to-Q $percent% late)"
}

# every table, or only the given {type constraint} pairs
proc constraint::check_tables {liberty corner netlist work jobs {only {}}} {
    global corner_table
    variable timing_types
    variable constraints
    variable short
    set library [read_tables $liberty]
    check_corner $library $corner $liberty
    set ports [netlist_ports $netlist]
    set vdd [dict get $corner_table $corner vdd]
    file mkdir $work

    set folders {}
    set plans {}
    foreach type $timing_types {
        foreach constraint $constraints {
            if {[llength $only] && [list $type $constraint] ni $only} {
                continue
            }
            set entry [dict get $library tables $type $constraint]
            set kind [lindex [split $type _] 0]
            lassign [offsets $kind [dict get $entry value]] works disturbed
            set runs [dict create \
                reference [table_run $type $constraint $entry [reference_offset $kind] "data far from the edge"] \
                works [table_run $type $constraint $entry $works "2 ps on the safe side"] \
                short [table_run $type $constraint $entry $disturbed "30% short"]]
            dict for {name run} $runs {
                set folder [file join $work ${type}_${constraint}_$name]
                deck $folder $corner $netlist $ports $run
                lappend folders $folder
                dict set runs $name folder $folder
            }
            lappend plans [list $type $constraint $entry $runs]
        }
    }
    run_decks $folders $jobs

    set lines {}
    set failed 0
    foreach plan $plans {
        lassign $plan type constraint entry runs
        set reference_run [dict get $runs reference]
        set outcomes [dict create]
        set parts {}
        foreach mode [run_modes [lindex [split $type _] 1]] {
            set reference [reference_delay [dict get $reference_run folder] $vdd $reference_run $mode]
            set results {}
            foreach name {works short} {
                set run [dict get $runs $name]
                lappend results {*}[outcome [dict get $run folder] $vdd $run $mode $reference]
            }
            lassign $results works_figures works_disturbances short_figures short_disturbances
            dict set outcomes $mode [dict create works $works_disturbances short $short_disturbances]
            lappend parts [format "mode %s CLK-to-Q %.1f ps, 2 ps safe %s, %d%% short %s" \
                $mode [expr {$reference * 1e12}] [describe $works_figures $works_disturbances $reference] \
                [expr {round($short * 100)}] [describe $short_figures $short_disturbances $reference]]
        }
        set problems [problems $outcomes]
        if {[llength $problems]} {
            incr failed
            set verdict "FAIL, [join $problems {, }]"
        } else {
            set verdict pass
        }
        lappend lines [format "%s %s %.6g ns (D %.3g ns, CLK %.3g ns): %s: %s" \
            $type $constraint [expr {[dict get $entry value] * 1e9}] \
            [expr {[dict get $entry data_slew] * 1e9}] [expr {[dict get $entry clock_slew] * 1e9}] \
            [join $parts "; "] $verdict]
    }
    return [dict create lines $lines failed $failed runs [llength $folders]]
}

# SWEEP
# plain 1 ps steps, no bisection
proc constraint::latest_pass {results} {
    set latest ""
    foreach {offset passed} $results {
        if {$passed && ($latest eq "" || $offset > $latest)} {
            set latest $offset
        }
    }
    if {$latest eq ""} {
        error "no change in the sweep passes"
    }
    return $latest
}

# The entry is the worse of the modes, so the sweep keeps the earliest of
# their latest passing changes.
proc constraint::worse_latest {latests} {
    if {![dict size $latests]} {
        error "no mode was swept"
    }
    dict for {mode latest} $latests {
        if {![string is double -strict $latest]} {
            error "the latest passing change of mode $mode is '$latest', not a number"
        }
    }
    return [tcl::mathfunc::min {*}[dict values $latests]]
}

# The femtosecond covers rounding of the 1 ps steps.
proc constraint::compare_sweep {latest value} {
    variable sweep_tolerance
    return [expr {abs(-$latest - $value) <= $sweep_tolerance + 1e-15}]
}

proc constraint::sweep {liberty corner netlist work jobs} {
    global corner_table
    variable sweep_table
    variable sweep_span
    variable sweep_step
    lassign $sweep_table type constraint
    set library [read_tables $liberty]
    check_corner $library $corner $liberty
    set ports [netlist_ports $netlist]
    set vdd [dict get $corner_table $corner vdd]
    set entry [dict get $library tables $type $constraint]
    set value [dict get $entry value]
    file mkdir $work

    set reference_run [table_run $type $constraint $entry [reference_offset setup] "data far from the edge"]
    set reference_folder [file join $work sweep_reference]
    deck $reference_folder $corner $netlist $ports $reference_run
    set folders [list $reference_folder]
    set runs {}
    for {set k -$sweep_span} {$k <= $sweep_span} {incr k} {
        set offset [expr {-$value + $k * $sweep_step}]
        set run [table_run $type $constraint $entry $offset "sweep step $k"]
        set folder [file join $work sweep_[expr {$k < 0 ? "m[expr {-$k}]" : "p$k"}]]
        deck $folder $corner $netlist $ports $run
        lappend folders $folder
        lappend runs [list $offset $run $folder]
    }
    run_decks $folders $jobs

    set latests [dict create]
    set patterns [dict create]
    foreach mode [run_modes [lindex [split $type _] 1]] {
        set reference [reference_delay $reference_folder $vdd $reference_run $mode]
        set results {}
        set pattern ""
        foreach item $runs {
            lassign $item offset run folder
            lassign [outcome $folder $vdd $run $mode $reference] figures disturbances
            set passed [expr {![llength $disturbances]}]
            lappend results $offset $passed
            append pattern [expr {$passed ? "+" : "-"}]
        }
        if {[catch {latest_pass $results} latest]} {
            error "mode $mode: $latest"
        }
        dict set latests $mode $latest
        dict set patterns $mode $pattern
    }
    set latest [worse_latest $latests]
    return [dict create type $type constraint $constraint value $value latest $latest latests $latests \
        patterns $patterns pass [compare_sweep $latest $value] runs [llength $folders] entry $entry]
}

# MAIN
proc constraint::usage {} {
    return "usage: tclsh char/constraint_test.tcl -liberty FILE -corner tt|ss -netlist FILE -work FOLDER ?-jobs N? ?-check tables|sweep?"
}

proc constraint::read_options {arguments} {
    set options [dict create -check tables]
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        if {$flag ni {-liberty -corner -netlist -work -jobs -check}} {
            error "unknown option $flag; [usage]"
        }
        if {![llength $arguments]} {
            error "$flag needs a value; [usage]"
        }
        set arguments [lassign $arguments value]
        dict set options $flag $value
    }
    foreach flag {-liberty -corner -netlist -work} {
        if {![dict exists $options $flag]} {
            error "missing $flag; [usage]"
        }
    }
    if {[dict get $options -check] ni {tables sweep}} {
        error "-check takes tables or sweep; [usage]"
    }
    if {![dict exists $options -jobs]} {
        if {[catch {exec nproc} count]} {
            set count 1
        }
        dict set options -jobs [expr {min($count, 4)}]
    }
    if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 1} {
        error "-jobs takes a count of at least 1"
    }
    return $options
}

proc constraint::main {arguments} {
    set options [read_options $arguments]
    ::kit_environment
    set corner [dict get $options -corner]
    set liberty [dict get $options -liberty]
    set arguments [list $liberty $corner [dict get $options -netlist] [dict get $options -work] [dict get $options -jobs]]
    set start [clock milliseconds]
    if {[dict get $options -check] eq "sweep"} {
        set result [sweep {*}$arguments]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set entry [dict get $result entry]
        puts [format "sweep of %s %s at %s (D %.3g ns, CLK %.3g ns)" \
            [dict get $result type] [dict get $result constraint] $corner \
            [expr {[dict get $entry data_slew] * 1e9}] [expr {[dict get $entry clock_slew] * 1e9}]]
        dict for {mode pattern} [dict get $result patterns] {
            puts [format "mode %s: %s, latest passing change %+.6g ns" $mode $pattern \
                [expr {[dict get $result latests $mode] * 1e9}]]
        }
        puts [format "constraint_test: latest passing change of the worse mode %+.6g ns, setup %.6g ns against Liberty's %.6g ns, %.1f ps apart: %s (%d ngspice runs, %.1f s)" \
            [expr {[dict get $result latest] * 1e9}] [expr {-[dict get $result latest] * 1e9}] \
            [expr {[dict get $result value] * 1e9}] \
            [expr {abs(-[dict get $result latest] - [dict get $result value]) * 1e12}] \
            [expr {[dict get $result pass] ? "pass" : "FAIL, more than 2 ps from the Liberty value"}] \
            [dict get $result runs] $seconds]
        return [expr {[dict get $result pass] ? 0 : 1}]
    }
    set result [check_tables {*}$arguments]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach line [dict get $result lines] {
        puts $line
    }
    set failed [dict get $result failed]
    set count [llength [dict get $result lines]]
    if {$failed} {
        puts [format "constraint_test: mfab_mmff_1 at %s in %s: %d of %d tables FAIL (%d ngspice runs, %.1f s)" \
            $corner $liberty $failed $count [dict get $result runs] $seconds]
        return 1
    }
    puts [format "constraint_test: mfab_mmff_1 at %s in %s: all %d tables pass (%d ngspice runs, %.1f s)" \
        $corner $liberty $count [dict get $result runs] $seconds]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {constraint::main $argv} status]} {
        puts stderr "constraint_test: $status"
        exit 2
    }
    exit $status
}
