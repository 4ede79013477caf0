set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder cells.tcl]
source [file join $char_folder corners.tcl]
source [file join $char_folder measure.tcl]
source [file join $char_folder liberty.tcl]
source [file join $char_folder options.tcl]
source [file join $char_folder logic.tcl]
source [file join [file dirname $char_folder] template template.tcl]

# GRID
# Input slews in ns from 20% to 80% of the swing as measured, loads in pF at
# drive 1. Loads scale with the cell's drive.
# The top slew, and so the inputs' max_transition, is 0.6 ns: the 1 ns
# full-swing ramp that topped the tables before they took the kit's 20-80%
# slews, kept so that no input limit is loosened.
# The inner points are the best of four candidate grids by the worst miss of
# bilinear interpolation in the middles of mfab_inv_1's grid cells at both
# corners, as the interpolation test measures it.
# The last load lies past mfab_inv_1's max_capacitance, since the load search
# brackets it inside the grid.
set slew_index {0.006 0.025 0.06 0.12 0.22 0.38 0.6}
set load_index {0.001 0.003 0.007 0.015 0.03 0.055 0.1}

# Pin capacitance is read at the second slew and the lightest load, where the
# output moves within the input ramp as it does behind a real driver.
set capacitance_point {1 0}

# WINDOW
# Each edge gets six time constants of a drive resistance above the slow
# corner's (about twice that of the mux and the inverter at ss), so the
# output settles before the next edge and its supply current falls to
# leakage. The measurement refuses an edge that does not settle. The largest
# step is a fiftieth of the input ramp where that is at least a tenth of
# the time constant, since the crowbar energy of a slow edge needs it, and
# otherwise the whole time constant, since the simulator's error control
# sets the steps of a fast edge.
set drive_resistance 10e3
set self_capacitance 5e-15
set settle_constants 6
set lead_time 100e-12
set ramp_share 50
set constant_share 10

# MAXIMUM CAPACITANCE
# Each output's max_capacitance is the load at which its slowest edge at ss
# reaches the inputs' max_transition, with the inputs driven at that slew.
# Both corners run the same search, so both libraries carry one figure per
# pin. Twelve halvings of the load grid's span give about 25 aF at drive 1.
set capacitance_corner ss
set capacitance_steps 12

# OPTIONS
proc usage {} {
    return "usage: tclsh char/char.tcl -corner CORNER -cell CELL -netlist FILE -out FILE ?-jobs N? ?-max-capacitance LIB?"
}

proc read_options {arguments} {
    return [job_count [read_flags $arguments {-corner -cell -netlist -out -jobs -max-capacitance} \
        {-corner -cell -netlist -out} [usage]]]
}

# A -jobs count of at least 1, one a core where none is given.
proc job_count {options} {
    if {![dict exists $options -jobs]} {
        if {[catch {exec nproc} count]} {
            set count 1
        }
        dict set options -jobs $count
    }
    if {![string is integer -strict [dict get $options -jobs]] || [dict get $options -jobs] < 1} {
        error "-jobs takes a count of at least 1"
    }
    return $options
}

# NETLIST
proc subcircuit_ports {netlist cell} {
    if {![file exists $netlist]} {
        error "there is no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            set ports {}
            foreach word [lrange $line 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "$netlist holds no subcircuit $cell"
}

proc check_ports {ports cell_row} {
    global supply_pins
    set pins [concat [dict get $cell_row inputs] [dict keys [dict get $cell_row outputs]] $supply_pins]
    foreach port $ports {
        if {$port ni $pins} {
            error "port $port of the netlist is not a pin of the cell table"
        }
    }
    foreach pin $pins {
        if {$pin ni $ports} {
            error "pin $pin of the cell table is not a port of the netlist"
        }
    }
}

# MOVES
# A cell row may restrict its inputs with a legal expression in Liberty
# syntax.
proc legal_of {cell_row} {
    if {[dict exists $cell_row legal]} {
        return [dict get $cell_row legal]
    }
    return ""
}

proc cell_moves {cell_row input} {
    return [logic::moves [dict get $cell_row outputs] [dict get $cell_row inputs] $input [legal_of $cell_row]]
}

proc move_name {input side partner} {
    set name [join [list $input {*}[lmap {pin level} $side {string cat $pin $level}]] _]
    if {$partner ne ""} {
        append name _with_$partner
    }
    return $name
}

# DECKS
proc deck_header {title corner netlist} {
    global corner_table model_includes model_seed env
    set row [dict get $corner_table $corner]
    set models [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice models]
    set lines [list "* $title"]
    foreach {file section} [dict get $row sections] {
        lappend lines ".lib [file join $models $file] $section"
    }
    foreach file $model_includes {
        lappend lines ".include [file join $models $file]"
    }
    lappend lines ".option seed=$model_seed" \
        ".temp [dict get $row temp]" \
        ".param vdd=[dict get $row vdd]" \
        ".include \"[file normalize $netlist]\""
    return $lines
}

proc write_deck {folder lines} {
    global env
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
}

# Every input state is an instance of its own, so one operating point gives
# the leakage of all of them.
proc leakage_deck {folder title corner netlist cell ports cell_row states} {
    global corner_table
    set vdd [dict get $corner_table $corner vdd]
    set lines [deck_header $title $corner $netlist]
    lappend lines ".option klu gmin=1e-15 itl1=1000"
    set prints {}
    set k 0
    foreach state $states {
        lappend lines ".subckt state$k" "xdut [join $ports] $cell" "vvdd VDD 0 $vdd" "vvss VSS 0 0"
        set power "- $vdd * i(v.x$k.vvdd)"
        foreach {pin level} $state {
            set volts [expr {$level ? $vdd : 0}]
            lappend lines "v$pin $pin 0 $volts"
            append power " - $volts * i(v.x$k.v$pin)"
        }
        lappend lines ".ends" "x$k state$k"
        foreach {output function} [dict get $cell_row outputs] {
            lappend lines ".nodeset v(x$k.$output)=[expr {[logic::evaluate $function $state] ? $vdd : 0}]"
        }
        lappend prints "let leak$k = $power" "print leak$k"
        incr k
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$prints "quit" ".endc" ".end"
    write_deck $folder $lines
}

# POINT RUNS
# The fixture holds the cell with a source on every input and each load on
# a zero-volt source that senses its current. In a run one input rises and
# then falls at one slew and load, the other inputs held but for a partner,
# which moves the other way at the same time.
proc point_fixture {title corner netlist cell ports cell_row} {
    global corner_table transient_options abstol_per_volt
    set vdd [dict get $corner_table $corner vdd]
    set lines [deck_header $title $corner $netlist]
    lappend lines "xdut [join $ports] $cell" "vvdd VDD 0 $vdd" "vvss VSS 0 0"
    foreach pin [dict get $cell_row inputs] {
        lappend lines "v$pin $pin 0 pwl(0 0 1 0)"
    }
    foreach output [dict keys [dict get $cell_row outputs]] {
        lappend lines "vsense_$output $output load_$output 0" "cload_$output load_$output 0 1e-15"
    }
    lappend lines ".option $transient_options abstol=[expr {$abstol_per_volt * $vdd}]"
    return $lines
}

proc point_run {name corner cell_row input state ramp load times {partner ""}} {
    global corner_table
    set vdd [dict get $corner_table $corner vdd]
    lassign $times rise fall stop step
    set sources [dict create]
    foreach {pin level} $state {
        if {$pin ne $partner} {
            dict set sources v$pin [list 0 [expr {$level ? $vdd : 0}]]
        }
    }
    dict set sources v$input [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0]
    set vectors [list v($input)]
    if {$partner ne ""} {
        dict set sources v$partner [list 0 $vdd $rise $vdd [expr {$rise + $ramp}] 0 $fall 0 [expr {$fall + $ramp}] $vdd]
        lappend vectors v($partner)
    }
    set values [dict create]
    foreach output [dict keys [dict get $cell_row outputs]] {
        dict set values cload_$output $load
        lappend vectors v($output) i(vsense_$output)
    }
    lappend vectors i(vvdd) i(v$input)
    if {$partner ne ""} {
        lappend vectors i(v$partner)
    }
    return [dict create name $name sources $sources values $values stop $stop step $step vectors $vectors]
}

# One point in a deck of its own, its waveform in wave.txt.
proc point_deck {folder title corner netlist cell ports cell_row input state ramp load times {partner ""}} {
    batch_deck $folder [point_fixture $title $corner $netlist $cell $ports $cell_row] \
        [list [point_run wave $corner $cell_row $input $state $ramp $load $times $partner]]
}

# Times of the rising edge, the falling edge and the end, and the largest
# step, rounded as the deck writes them.
proc edge_times {ramp load drive} {
    global drive_resistance self_capacitance settle_constants lead_time ramp_share constant_share
    set constant [expr {$drive_resistance / $drive * ($load + $self_capacitance * $drive)}]
    set span [expr {$ramp + $settle_constants * $constant + $lead_time}]
    set rise $lead_time
    set fall [expr {$rise + $span}]
    set stop [expr {$fall + $span}]
    # compared as the deck writes them, so a tie stays a tie
    set slow [expr {double([format %.6g [expr {$ramp / $ramp_share}]])
        >= double([format %.6g [expr {$constant / $constant_share}]])}]
    set step [expr {$slow ? $ramp / $ramp_share : $constant}]
    return [lmap time [list $rise $fall $stop $step] {expr {double([format %.6g $time])}}]
}

# MAXIMUM CAPACITANCE FROM THE SEARCH CORNER
# The load search runs in the characterisation at its own corner. One at
# another corner takes each output's figure from the cell's library at the
# search corner, given with -max-capacitance, and without it searches too.
# The library is checked before any run: not at the search corner itself,
# at the search corner's supply and temperature, and holding the cell.
proc limits_library {options} {
    global capacitance_corner corner_table
    set path [dict get $options -max-capacitance]
    if {[dict get $options -corner] eq $capacitance_corner} {
        error "the load search runs at $capacitance_corner, so a characterisation there takes no -max-capacitance"
    }
    set library [liberty::read $path]
    foreach {attribute key} {nom_voltage vdd nom_temperature temp} {
        set value [liberty::value $library $attribute]
        if {![string is double -strict $value]
                || abs($value - [dict get $corner_table $capacitance_corner $key]) > 1e-6} {
            error "$path is no library at $capacitance_corner ($attribute $value)"
        }
    }
    return [liberty::named_group $library cell [dict get $options -cell]]
}

# Each output's figure in pF, which must lie inside the search's range, or
# nothing where no library is given.
proc given_capacitance {options cell output low high} {
    if {![dict exists $options -max-capacitance]} {
        return ""
    }
    set path [dict get $options -max-capacitance]
    set pin [liberty::named_group [limits_library $options] pin $output]
    set value [liberty::value $pin max_capacitance]
    if {![string is double -strict $value] || $value <= $low || $value >= $high} {
        error "$path gives $output of $cell a max_capacitance of '$value', outside the search's $low to $high pF"
    }
    return $value
}

# RUNNER
# At most workers ngspice processes at a time, each in its own folder. No new
# one starts after the first failure.
set run_count [dict create processes 0 transients 0]

proc run_folders {folders workers} {
    global runner run_count
    array unset runner
    set runner(finished) 0
    set runner(failures) {}
    set started 0
    set total [llength $folders]
    while {$runner(finished) < $started || ($started < $total && ![llength $runner(failures)])} {
        while {$started - $runner(finished) < $workers && $started < $total && ![llength $runner(failures)]} {
            start_run [lindex $folders $started]
            incr started
        }
        vwait runner(finished)
    }
    dict incr run_count processes $started
    if {[llength $runner(failures)]} {
        error [lindex $runner(failures) 0]
    }
}

proc start_run {folder} {
    set here [pwd]
    cd $folder
    set log [open deck.log w]
    set failed [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        close $log
        error "ngspice did not start in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect_run $channel $log $folder]
}

proc collect_run {channel log folder} {
    global runner
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    close $log
    if {$failed} {
        lappend runner(failures) "ngspice failed in $folder: $message"
    } else {
        set channel [open [file join $folder deck.log]]
        set text [read $channel]
        close $channel
        if {[catch {measure::check_log $text} message]} {
            lappend runner(failures) "$message (in $folder)"
        }
    }
    incr runner(finished)
}

# BATCHES
# A fixture is the circuit of a deck, whose sources and loads each run sets
# with alter before its transient, so that one ngspice process reads the
# kit's models once for many runs. A run is a dict of name, sources (each
# source's pwl corners as a flat list of times and volts), values (devices
# and their values), stop, step and vectors, and writes name.txt. Runs with
# parameters, which set initial conditions, go in their order so that the
# circuit is built again only where they change.
proc control_lines {runs} {
    return [concat .control [control_settings] [run_lines $runs] quit .endc .end]
}

proc control_settings {} {
    return {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"}
}

# Commands of the runs, each writing name.txt, or a file of that name in
# folder where one is given.
proc run_lines {runs {folder ""}} {
    set lines {}
    set parameters ""
    foreach run [lsort -command compare_parameters $runs] {
        # a parameter takes effect only when the circuit is built again
        if {[dict exists $run parameters] && [dict get $run parameters] ne $parameters} {
            set parameters [dict get $run parameters]
            dict for {name value} $parameters {
                lappend lines [format "alterparam %s=%.9g" $name $value]
            }
            lappend lines reset
        }
        dict for {source corners} [dict get $run sources] {
            lappend lines "alter @$source\[pwl\] = \[ [join [lmap value $corners {format %.9g $value}]] \]"
        }
        if {[dict exists $run values]} {
            dict for {device value} [dict get $run values] {
                lappend lines [format "alter %s = %.9g" $device $value]
            }
        }
        set step [dict get $run step]
        set wave [dict get $run name].txt
        if {$folder ne ""} {
            set wave [file join $folder $wave]
        }
        lappend lines [format "tran %.6g %.6g 0 %.6g" [expr {$step / 10}] [dict get $run stop] $step] \
            "wrdata $wave [join [dict get $run vectors]]" "destroy all"
    }
    return $lines
}

proc compare_parameters {first second} {
    set one [expr {[dict exists $first parameters] ? [dict get $first parameters] : ""}]
    set other [expr {[dict exists $second parameters] ? [dict get $second parameters] : ""}]
    return [string compare $one $other]
}

proc batch_deck {folder fixture runs} {
    write_deck $folder [concat $fixture [control_lines $runs]]
}

# Runs share one batch a worker, or one a run where there are fewer runs,
# since reading the kit's models costs an ngspice process about as much
# processor time as a transient. The longest run goes first onto the
# lightest batch by a run's count of largest steps. Each batch runs on a
# worker of the fixture and writes its waveforms and its part of the
# worker's output into a folder of its own. Returns each run's waveform
# file by name.
proc run_batches {folder fixture runs jobs} {
    global run_count
    file delete -force $folder
    if {![llength $runs]} {
        error "no runs for [file tail $folder]"
    }
    check_settings $fixture $runs
    set count [expr {min($jobs, [llength $runs])}]
    set loads [lrepeat $count 0.0]
    set members [lrepeat $count {}]
    set sized [lmap run $runs {list [expr {[dict get $run stop] / [dict get $run step] + 100}] $run}]
    foreach pair [lsort -real -decreasing -index 0 $sized] {
        lassign $pair cost run
        set lightest 0
        foreach k [lsearch -all $loads *] {
            if {[lindex $loads $k] < [lindex $loads $lightest]} {
                set lightest $k
            }
        }
        lset loads $lightest [expr {[lindex $loads $lightest] + $cost}]
        lset members $lightest [concat [lindex $members $lightest] [list $run]]
    }
    set batches {}
    set waves [dict create]
    foreach batch $members k [lsearch -all $members *] {
        set deck [file normalize [file join $folder batch$k]]
        if {[regexp {\s} $deck]} {
            error "ngspice cannot write waveforms under a path with a space: $deck"
        }
        file mkdir $deck
        set lines [run_lines $batch $deck]
        write_text [file join $deck runs.txt] [join $lines \n]
        lappend batches [list $deck [worker $fixture $k $folder] $lines]
        foreach run $batch {
            set name [dict get $run name]
            if {[dict exists $waves $name]} {
                error "two runs are named $name"
            }
            dict set waves $name [file join $deck $name.txt]
        }
    }
    run_on_workers $batches
    dict incr run_count transients [llength $runs]
    dict for {name path} $waves {
        if {![file exists $path]} {
            error "ngspice wrote no waveform for $name (in [file dirname $path])"
        }
    }
    return $waves
}

# A worker keeps whatever the last run set, so every run must set each
# piecewise-linear source and load of its fixture, and the parameters that
# the fixture's first run set.
set fixture_parameters [dict create]

proc check_settings {fixture runs} {
    global fixture_parameters
    set needed {}
    foreach line $fixture {
        if {[regexp {^(v\S+)\s.*\mpwl\(} $line -> name]} {
            lappend needed sources $name
        } elseif {[regexp {^(cload_\S+)\s} $line -> name]} {
            lappend needed values $name
        }
    }
    foreach run $runs {
        foreach {key name} $needed {
            if {![dict exists $run $key $name]} {
                error "run [dict get $run name] leaves $name of its fixture unset"
            }
        }
        set names [expr {[dict exists $run parameters] ? [lsort [dict keys [dict get $run parameters]]] : {}}]
        if {![dict exists $fixture_parameters $fixture]} {
            dict set fixture_parameters $fixture $names
        }
        foreach name [dict get $fixture_parameters $fixture] {
            if {$name ni $names} {
                error "run [dict get $run name] leaves $name of its fixture unset"
            }
        }
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# WORKERS
# A worker is one ngspice process with one thread in a folder of its own
# under the characterisation's run folder. It reads its fixture once and
# then runs batch after batch sent to its input, each ended by a marker
# that it echoes. A fixture has at most one worker a job, and workers stay
# until the characteriser ends.
set workers [dict create]
set worker_root ""
set batch_count 0

proc worker {fixture k folder} {
    global workers worker_root run_count
    if {[dict exists $workers $fixture members $k]} {
        return [dict get $workers $fixture members $k]
    }
    if {![dict exists $workers $fixture]} {
        dict set workers $fixture [dict create index [dict size $workers] members {}]
    }
    set root [expr {$worker_root ne "" ? $worker_root : [file join [file dirname $folder] workers]}]
    set home [file join $root fixture[dict get $workers $fixture index]_$k]
    file delete -force $home
    write_deck $home [concat $fixture .control [control_settings] [list "set noaskquit"] .endc .end]
    set here [pwd]
    cd $home
    set failed [catch {open |[list ngspice -i deck.sp 2>@1] r+} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start in $home: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    dict incr run_count processes
    set record [dict create channel $channel home $home]
    dict set workers $fixture members $k $record
    return $record
}

# Each batch goes to its worker at once, and the batches run side by side
# until every one has echoed its marker. A batch fails where ngspice ends
# before its marker or its output shows an error.
proc run_on_workers {batches} {
    global runner batch_count
    array unset runner
    set runner(finished) 0
    set runner(failures) {}
    foreach batch $batches {
        lassign $batch deck record lines
        set marker "mfab batch [incr batch_count] done"
        set channel [dict get $record channel]
        set runner(text,$deck) ""
        fileevent $channel readable [list collect_batch $channel $deck $marker]
        if {[catch {puts $channel [join [concat $lines [list "echo $marker"]] \n]; flush $channel} message]} {
            fileevent $channel readable {}
            lappend runner(failures) "ngspice failed in $deck: $message"
            incr runner(finished)
        }
    }
    while {$runner(finished) < [llength $batches]} {
        vwait runner(finished)
    }
    if {[llength $runner(failures)]} {
        error [lindex $runner(failures) 0]
    }
}

proc collect_batch {channel deck marker} {
    global runner
    append runner(text,$deck) [read $channel]
    set done [regexp -line "^[string map {. \\.} $marker]\\s*\$" $runner(text,$deck)]
    if {!$done && ![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    write_text [file join $deck deck.log] $runner(text,$deck)
    if {!$done} {
        lappend runner(failures) "ngspice failed in $deck: it ended before its batch was done"
    } elseif {[catch {measure::check_log $runner(text,$deck)} message]} {
        lappend runner(failures) "$message (in $deck)"
    }
    incr runner(finished)
}

# Every worker quits, and is waited for so that its processor time counts
# as the characteriser's.
proc close_workers {} {
    global workers
    set failures {}
    dict for {fixture pool} $workers {
        dict for {k record} [dict get $pool members] {
            set channel [dict get $record channel]
            fileevent $channel readable {}
            catch {puts $channel quit; flush $channel}
            fconfigure $channel -blocking 1
            catch {read $channel}
            if {[catch {close $channel} message]} {
                lappend failures "ngspice in [dict get $record home] ended with: $message"
            }
        }
    }
    set workers [dict create]
    if {[llength $failures]} {
        error [lindex $failures 0]
    }
}

# MEASUREMENT
proc read_leakage {log_path count} {
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names leak$k
    }
    set printed [measure::read_prints $log $names]
    set leakages {}
    foreach name $names {
        set watts [dict get $printed $name]
        if {$watts < -1e-15} {
            error "$name is negative ($watts W)"
        }
        lappend leakages $watts
    }
    return $leakages
}

# Delay, slew and energy of the output that the input's rise or fall
# switches, and the input's charge over each edge.
proc measure_point {wave_path cell_row input state vdd times {partner ""} {first rise}} {
    lassign $times rise fall stop
    set wave [measure::read_wave $wave_path]
    set result [dict create outputs {} capacitance {}]
    switch -- $first {
        rise {set edges [list rise $rise $fall 0 1 fall $fall $stop 1 0]}
        fall {set edges [list fall $rise $fall 1 0 rise $fall $stop 0 1]}
        default {error "an input's first edge is rise or fall, not '$first'"}
    }
    foreach {input_edge from to level_before level_after} $edges {
        set before [logic::move_state $state $partner $input $level_before]
        set after [logic::move_state $state $partner $input $level_after]
        set switched {}
        foreach {output function} [dict get $cell_row outputs] {
            set new [logic::evaluate $function $after]
            if {[logic::evaluate $function $before] == $new} {
                continue
            }
            lappend switched $output
            if {[llength $switched] > 1} {
                error "$input moves [join $switched " and "] at once, and one edge's supply energy goes to one output only"
            }
            set edge [measure::edge $wave $input $output $vdd $from $to]
            if {[dict get $edge input_direction] ne $input_edge} {
                error "$input moves [dict get $edge input_direction] where its $input_edge is due"
            }
            set direction [dict get $edge direction]
            if {$direction ne [expr {$new ? "rise" : "fall"}]} {
                error "$output moves against its function when $input goes $input_edge"
            }
            set middle [dict get $edge input_time]
            set supply [measure::charge $wave vvdd $from $to $middle]
            if {$direction eq "rise"} {
                set supply [expr {$supply - [measure::load_charge $wave vsense_$output $from $to]}]
            }
            dict set result outputs $output $direction [dict create \
                delay [dict get $edge delay] slew [dict get $edge slew] energy [expr {$supply * $vdd}]]
        }
        if {![llength $switched]} {
            error "no output switches when $input goes $input_edge"
        }
        set charge [measure::charge $wave v$input $from $to $middle]
        if {$input_edge eq "fall"} {
            set charge [expr {-$charge}]
        }
        if {$charge <= 0} {
            error "$input takes no charge on its $input_edge"
        }
        dict set result capacitance $input_edge [expr {$charge / $vdd}]
    }
    return $result
}

# Rise and fall capacitance of an input at one grid point, each the greatest
# over the side states. Results are keyed by {side slew load}.
proc pin_capacitance {results point} {
    set rise {}
    set fall {}
    dict for {key result} $results {
        if {[lrange $key 1 2] eq $point} {
            lappend rise [dict get $result capacitance rise]
            lappend fall [dict get $result capacitance fall]
        }
    }
    return [dict create rise [measure::greatest $rise] fall [measure::greatest $fall]]
}

# Tables of one arc over the grid, each entry the greatest over side states.
proc arc_tables {results output slews loads} {
    set tables [dict create]
    foreach key {delay slew energy} {
        foreach direction {rise fall} {
            set per_side [dict create]
            dict for {point result} $results {
                lassign $point side s l
                if {[dict exists $result outputs $output]} {
                    dict set per_side $side $s $l [dict get $result outputs $output $direction $key]
                }
            }
            set candidates {}
            dict for {side grid} $per_side {
                set table {}
                for {set s 0} {$s < $slews} {incr s} {
                    set row {}
                    for {set l 0} {$l < $loads} {incr l} {
                        if {![dict exists $grid $s $l]} {
                            error "no $key of $output at slew $s and load $l"
                        }
                        lappend row [dict get $grid $s $l]
                    }
                    lappend table $row
                }
                lappend candidates $table
            }
            dict set tables $key $direction [measure::greatest_table $candidates]
        }
    }
    return $tables
}

# SLOWEST MOVE
# The input and move with the greatest slew in a list of input, move and
# slew. The load search runs on it alone, as the output stage and not the
# input sets the slew at the top of the load grid.
proc slowest_move {slews} {
    set found {}
    set greatest -Inf
    foreach {input move slew} $slews {
        if {$slew > $greatest} {
            set greatest $slew
            set found [list $input $move]
        }
    }
    if {$found eq ""} {
        error "no move to take the slowest from"
    }
    return $found
}

# LOAD SEARCH
# Bisection between a load whose slew lies under the limit and one whose slew
# reaches it. Probe is a command prefix that takes a load in pF and returns a
# slew in ns. The result is the greatest load found under the limit.
proc load_search {probe low high limit steps} {
    set low_slew [probe_slew $probe $low]
    if {$low_slew >= $limit} {
        error [format "the slew at the lightest load %.6g pF is %.4g ns, not under the limit of %.4g ns" \
            $low $low_slew $limit]
    }
    set high_slew [probe_slew $probe $high]
    if {$high_slew < $limit} {
        error [format "the slew at %.6g pF is %.4g ns, under the limit of %.4g ns, so the load grid ends short of max_capacitance" \
            $high $high_slew $limit]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[probe_slew $probe $middle] < $limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc probe_slew {probe load} {
    set slew [{*}$probe $load]
    if {![measure::is_number $slew] || $slew <= 0} {
        error "the slew at $load pF came back as '$slew', not a positive number"
    }
    return $slew
}

# Greatest slew of one output over the results of measure_point.
proc greatest_slew {results output} {
    set slews {}
    foreach result $results {
        if {![dict exists $result outputs $output]} {
            continue
        }
        dict for {direction figures} [dict get $result outputs $output] {
            lappend slews [dict get $figures slew]
        }
    }
    if {![llength $slews]} {
        error "$output has no edge to take a slew from"
    }
    return [measure::greatest $slews]
}

# Slew in ns of one output at one load in pF for each of the moves, given
# as a list of input and move, each input driven at the given slew in ns,
# as a list of input, move and slew. The runs share decks under folder.
proc move_slews {corner netlist cell ports cell_row output slew folder jobs moves load} {
    global corner_table
    set vdd [dict get $corner_table $corner vdd]
    set ramp [expr {[measure::ramp $slew] * 1e-9}]
    set farads [expr {$load * 1e-12}]
    set times [edge_times $ramp $farads [dict get $cell_row drive]]
    set runs {}
    set names {}
    foreach {input move} $moves {
        lassign $move side partner
        set name [move_name $input $side $partner]
        lappend runs [point_run $name $corner $cell_row $input $side $ramp $farads $times $partner]
        lappend names $input $move $name
    }
    set fixture [point_fixture "$cell load search at $corner" $corner $netlist $cell $ports $cell_row]
    set waves [run_batches [file join $folder [format %.6f $load]] $fixture $runs $jobs]
    set slews {}
    foreach {input move name} $names {
        lassign $move side partner
        set path [dict get $waves $name]
        if {[catch {measure_point $path $cell_row $input $side $vdd $times $partner} result]} {
            error "$result (in $path)"
        }
        lappend slews $input $move [expr {[greatest_slew [list $result] $output] * 1e9}]
    }
    return $slews
}

# Greatest slew in ns of one output at one load in pF over the moves.
proc output_slew {corner netlist cell ports cell_row output slew folder jobs moves load} {
    set slews [move_slews $corner $netlist $cell $ports $cell_row $output $slew $folder $jobs $moves $load]
    return [measure::greatest [lmap {input move value} $slews {set value}]]
}

# LIBERTY GROUPS
proc table_group {name template slews loads table scale} {
    set rows [lmap row $table {liberty::number_list [lmap value $row {expr {$value * $scale}}]}]
    return [liberty::group $name [list $template] [list \
        [liberty::complex index_1 [list [liberty::number_list $slews]]] \
        [liberty::complex index_2 [list [liberty::number_list $loads]]] \
        [liberty::complex values $rows]]]
}

proc input_pin_group {input capacitance max_slew} {
    set rise [expr {[dict get $capacitance rise] * 1e12}]
    set fall [expr {[dict get $capacitance fall] * 1e12}]
    return [liberty::group pin [list $input] [list \
        [liberty::attribute direction input] \
        [liberty::attribute related_power_pin VDD] \
        [liberty::attribute related_ground_pin VSS] \
        [liberty::attribute capacitance [liberty::number [measure::greatest [list $rise $fall]]]] \
        [liberty::attribute rise_capacitance [liberty::number $rise]] \
        [liberty::attribute fall_capacitance [liberty::number $fall]] \
        [liberty::attribute max_transition [liberty::number $max_slew]]]]
}

# Max_capacitance maps each output to its load in pF as load_search finds it.
# A pin without one fails, since the grid's last load is no limit.
proc output_pin_group {output cell_row measured drive slews loads {max_capacitance {}}} {
    if {![dict exists $max_capacitance $output]} {
        error "no max_capacitance of $output"
    }
    set outputs [dict get $cell_row outputs]
    set inputs [dict get $cell_row inputs]
    set timings {}
    set powers {}
    foreach input $inputs {
        set sense [logic::sense $outputs $inputs $input $output [legal_of $cell_row]]
        if {$sense eq "none"} {
            continue
        }
        set tables [arc_tables [dict get $measured $input] $output [llength $slews] [llength $loads]]
        set timing [list \
            [liberty::attribute related_pin [liberty::quote $input]] \
            [liberty::attribute timing_sense $sense] \
            [liberty::attribute timing_type combinational]]
        foreach {name key direction} {
            cell_rise delay rise rise_transition slew rise cell_fall delay fall fall_transition slew fall
        } {
            lappend timing [table_group $name delay_x$drive $slews $loads [dict get $tables $key $direction] 1e9]
        }
        lappend timings [liberty::group timing {} $timing]
        lappend powers [liberty::group internal_power {} [list \
            [liberty::attribute related_pin [liberty::quote $input]] \
            [table_group rise_power energy_x$drive $slews $loads [dict get $tables energy rise] 1e12] \
            [table_group fall_power energy_x$drive $slews $loads [dict get $tables energy fall] 1e12]]]
    }
    return [liberty::group pin [list $output] [concat [list \
        [liberty::attribute direction output] \
        [liberty::attribute function [liberty::quote [dict get $outputs $output]]] \
        [liberty::attribute related_power_pin VDD] \
        [liberty::attribute related_ground_pin VSS] \
        [liberty::attribute max_capacitance [liberty::number [dict get $max_capacitance $output]]]] \
        $timings $powers]]
}

proc cell_group {cell cell_row states leakages pins} {
    global template
    set picowatts [lmap watts $leakages {expr {$watts * 1e12}}]
    set children [list \
        [liberty::attribute area [liberty::number [expr {[dict get $cell_row sites] * $template(site_width) * $template(height)}]]] \
        [liberty::attribute cell_leakage_power [liberty::number [expr {[tcl::mathop::+ {*}$picowatts] / [llength $picowatts]}]]]]
    if {[llength [dict get $cell_row inputs]]} {
        foreach state $states value $picowatts {
            lappend children [liberty::group leakage_power {} [list \
                [liberty::attribute value [liberty::number $value]] \
                [liberty::attribute when [liberty::quote [logic::condition $state]]]]]
        }
    }
    lappend children \
        [liberty::group pg_pin VDD [list [liberty::attribute voltage_name VDD] [liberty::attribute pg_type primary_power]]] \
        [liberty::group pg_pin VSS [list [liberty::attribute voltage_name VSS] [liberty::attribute pg_type primary_ground]]] \
        {*}$pins
    return [liberty::group cell [list $cell] $children]
}

# CELL
# POINT PLAN
# A run for every move of every input at every slew and load, and a point
# to measure for each, as input, move, slew and load index, times, the run's
# name and the input's first edge. A move with a partner is the mirror of
# the partner's move with the same other pins: each edge of one is an edge
# of the other, the input's falling edge being the partner's rising one.
# Mirrors share a run, which the second reads falling first.
proc plan_points {corner cell_row loads} {
    global slew_index
    set drive [dict get $cell_row drive]
    set runs {}
    set points {}
    set mirrors [dict create]
    foreach input [dict get $cell_row inputs] {
        foreach move [cell_moves $cell_row $input] {
            lassign $move side partner
            set side_name [move_name $input $side $partner]
            set key ""
            if {$partner ne ""} {
                set key [list [lsort [list $input $partner]] [dict remove $side $input $partner]]
            }
            for {set s 0} {$s < [llength $slew_index]} {incr s} {
                for {set l 0} {$l < [llength $loads]} {incr l} {
                    set ramp [expr {[measure::ramp [lindex $slew_index $s]] * 1e-9}]
                    set farads [expr {[lindex $loads $l] * 1e-12}]
                    set times [edge_times $ramp $farads $drive]
                    if {$key ne "" && [dict exists $mirrors [list $key $s $l]]} {
                        lappend points [list $input $move $s $l $times [dict get $mirrors [list $key $s $l]] fall]
                        continue
                    }
                    set name ${side_name}_s${s}_l$l
                    lappend runs [point_run $name $corner $cell_row $input $side $ramp $farads $times $partner]
                    lappend points [list $input $move $s $l $times $name rise]
                    if {$key ne ""} {
                        dict set mirrors [list $key $s $l] $name
                    }
                }
            }
        }
    }
    return [list $runs $points]
}

proc characterise {options} {
    global cell_table corner_table slew_index load_index capacitance_point \
        capacitance_corner capacitance_steps

    set corner [dict get $options -corner]
    set cell [dict get $options -cell]
    set netlist [dict get $options -netlist]
    if {![dict exists $corner_table $corner]} {
        error "no corner $corner in the corner table"
    }
    if {![dict exists $cell_table $cell]} {
        error "no cell $cell in the cell table"
    }
    set cell_row [dict get $cell_table $cell]
    set vdd [dict get $corner_table $corner vdd]
    set ports [subcircuit_ports $netlist $cell]
    check_ports $ports $cell_row

    set run [file join [file dirname [file dirname [dict get $options -out]]] run $corner $cell]
    file delete -force $run
    file mkdir $run

    set inputs [dict get $cell_row inputs]
    set outputs [dict get $cell_row outputs]
    set drive [dict get $cell_row drive]
    set loads [lmap load $load_index {expr {$load * $drive}}]

    # DECKS
    set states {}
    foreach state [logic::states $inputs] {
        if {[logic::allowed [legal_of $cell_row] $state]} {
            lappend states $state
        }
    }
    set leakage_folder [file join $run leakage]
    leakage_deck $leakage_folder "$cell leakage at $corner" $corner $netlist $cell $ports $cell_row $states
    run_folders [list $leakage_folder] 1

    lassign [plan_points $corner $cell_row $loads] runs points
    set waves {}
    if {[llength $runs]} {
        set waves [run_batches [file join $run points] \
            [point_fixture "$cell edges at $corner" $corner $netlist $cell $ports $cell_row] $runs [dict get $options -jobs]]
    }

    # RESULTS
    set leakages [read_leakage [file join $leakage_folder deck.log] [llength $states]]

    set measured [dict create]
    foreach point $points {
        lassign $point input move s l times name first
        lassign $move side partner
        set path [dict get $waves $name]
        if {[catch {measure_point $path $cell_row $input $side $vdd $times $partner $first} result]} {
            error "$result (in $path)"
        }
        dict set measured $input [list $move $s $l] $result
    }

    # MAXIMUM CAPACITANCE
    set max_slew [lindex $slew_index end]
    set max_capacitance [dict create]
    set moves {}
    foreach input $inputs {
        foreach move [cell_moves $cell_row $input] {
            lappend moves $input $move
        }
    }
    foreach output [dict keys $outputs] {
        set given [given_capacitance $options $cell $output [lindex $loads 0] [lindex $loads end]]
        if {$given ne ""} {
            dict set max_capacitance $output $given
            continue
        }
        set search [file join $run max_capacitance $output]
        # every move at the top slew and load of the grid at the search's corner,
        # so both corners search on the same move
        set slowest [slowest_move [move_slews $capacitance_corner $netlist $cell $ports $cell_row $output \
            $max_slew [file join $search moves] [dict get $options -jobs] $moves [lindex $loads end]]]
        set probe [list output_slew $capacitance_corner $netlist $cell $ports $cell_row $output \
            $max_slew $search [dict get $options -jobs] $slowest]
        dict set max_capacitance $output \
            [load_search $probe [lindex $loads 0] [lindex $loads end] $max_slew $capacitance_steps]
    }

    set pins {}
    foreach input $inputs {
        lappend pins [input_pin_group $input \
            [pin_capacitance [dict get $measured $input] $capacitance_point] $max_slew]
    }
    foreach output [dict keys $outputs] {
        lappend pins [output_pin_group $output $cell_row $measured $drive $slew_index $loads $max_capacitance]
    }

    set templates {}
    if {[llength $outputs]} {
        set templates [liberty::templates $drive $slew_index $loads]
    }
    set library [liberty::library ${cell}_$corner $corner $vdd [dict get $corner_table $corner temp] \
        $templates [list [cell_group $cell $cell_row $states $leakages $pins]]]
    liberty::write [dict get $options -out] $library \
        "$cell at $corner, written by char/char.tcl from $netlist"
}

# MAIN
# The kit and thread settings of every characterisation run.
proc kit_environment {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
}

proc main {arguments {worker characterise}} {
    global run_count
    set options [read_options $arguments]
    kit_environment
    file delete -force [dict get $options -out]
    file mkdir [file dirname [dict get $options -out]]

    if {[dict exists $options -max-capacitance]} {
        limits_library $options
    }
    set start [clock milliseconds]
    set ::worker_root [file join [file dirname [file dirname [dict get $options -out]]] run \
        [dict get $options -corner] [dict get $options -cell] workers]
    $worker $options
    close_workers
    puts [format "char: %s at %s in %.1f s, %d ngspice processes, %d transients, %.1f s of processor time on %d workers" \
        [dict get $options -cell] [dict get $options -corner] \
        [expr {([clock milliseconds] - $start) / 1000.0}] [dict get $run_count processes] \
        [dict get $run_count transients] [processor_time] [dict get $options -jobs]]
}

# User and system time in seconds of this process and of every child it
# has waited for, ngspice included, from the kernel's count in clock ticks.
proc processor_time {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    if {[llength $fields] < 15} {
        error "/proc/self/stat holds too few fields"
    }
    set ticks [exec getconf CLK_TCK]
    if {![string is integer -strict $ticks] || $ticks <= 0} {
        error "getconf CLK_TCK gave '$ticks'"
    }
    return [expr {([tcl::mathop::+ {*}[lrange $fields 11 14]]) / double($ticks)}]
}

# A failed run removes its output and says which cell and corner failed.
proc report_failure {arguments message} {
    foreach {flag name} {-cell cell -corner corner -out out} {
        set $name ?
        if {[set i [lsearch -exact $arguments $flag]] >= 0} {
            set $name [lindex $arguments $i+1]
        }
    }
    if {$out ne "?"} {
        file delete -force $out $out.partial
    }
    puts stderr "char: $cell at $corner: $message"
    exit 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        report_failure $argv $message
    }
}
