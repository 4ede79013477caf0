package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set scratch [file join $root build tests cfg_hold]
file delete -force $scratch
file mkdir $scratch
kit_environment

# SECOND READING OF THE BENCH
# The bench's own measures give flips, disturb and y_level. Here the same
# deck runs at ss on the extracted cells and writes its waveforms, and the
# figures are taken again from the stored node and Y in Tcl, so a wrong
# window, sign or scale in the bench's measures shows up. The wave file
# holds every time step, so the stored node's extremes agree within 2%.
proc bench_run {corner} {
    global root scratch
    set folder [file join $scratch $corner]
    set channel [open [file join $root benches cfg_hold.sp]]
    set deck [split [read $channel] \n]
    close $channel
    set header [deck_header "cfg_hold at $corner" $corner [file join $root build extracted mfab_cfglat_1.spice]]
    lappend header ".include \"[file join $root build extracted mfab_rmux4_1.spice]\""
    set lines $header
    foreach line [lrange $deck 1 end] {
        if {[string trim $line] eq ".endc"} {
            lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata wave.txt v(xlatch.store) v(y) v(vdd)"
        }
        lappend lines $line
        if {[string trim $line] eq ".control"} {
            lappend lines "set num_threads=1"
        }
    }
    write_deck $folder $lines
    run_folders [list $folder] 1
    set channel [open [file join $folder deck.log]]
    set log [read $channel]
    close $channel
    return [list $folder [measure::read_prints $log {flips disturb y_level}]]
}

# The bench's timing, read from its .param lines.
proc bench_parameter {name} {
    global root
    set channel [open [file join $root benches cfg_hold.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name = (\\S+)$" $text -> value]} {
        error "benches/cfg_hold.sp has no .param $name"
    }
    return [string map {p e-12 n e-9 f e-15} $value]
}

proc figures_from_wave {folder} {
    set wave [measure::read_wave [file join $folder wave.txt]]
    set times [measure::column $wave time]
    set store [measure::column $wave v(xlatch.store)]
    set vdd [measure::value_at $times [measure::column $wave v(vdd)] 0.5e-9]
    set half [bench_parameter half]
    set toggles [bench_parameter toggles]
    set first [bench_parameter first]
    set second [expr {$first + $toggles * $half + 2e-9}]
    # store holds 0 over the first window and 1 over the second
    set worst 0.0
    set flips 0
    foreach {from level} [list $first 0 $second 1] {
        set to [expr {$from + $toggles * $half}]
        set far 0.0
        foreach time $times value $store {
            if {$time >= $from && $time <= $to} {
                set away [expr {$level ? $vdd - $value : $value}]
                set far [expr {max($far, $away)}]
            }
        }
        if {$far > $vdd / 2} {
            incr flips
        }
        set worst [expr {max($worst, $far / $vdd)}]
    }
    # Y at the end of the last high and the last low half period of each
    # window, over the supply, the lower of the two closenesses to the rail
    set y [measure::column $wave v(y)]
    set level 1.0
    foreach from [list $first $second] {
        set high [measure::value_at $times $y [expr {$from + ($toggles - 1) * $half - 5e-12}]]
        set low [measure::value_at $times $y [expr {$from + ($toggles - 2) * $half - 5e-12}]]
        set level [expr {min($level, $high / $vdd, 1 - $low / $vdd)}]
    }
    return [dict create flips $flips disturb $worst y_level $level]
}

test cfg-hold-second-reading {flips, disturb and y_level agree with the waveforms at ss} -body {
    lassign [bench_run ss] folder printed
    set again [figures_from_wave $folder]
    list [expr {[dict get $printed flips] == [dict get $again flips]}] \
        [expr {abs([dict get $printed disturb] - [dict get $again disturb]) <= 0.02 * [dict get $again disturb]}] \
        [expr {[dict get $printed disturb] > 0}] \
        [expr {abs([dict get $printed y_level] - [dict get $again y_level]) <= 0.01}]
} -result {1 1 1 1}

test cfg-hold-parameter-missing {a parameter the bench does not give fails} -body {
    bench_parameter nothing
} -returnCodes error -result {benches/cfg_hold.sp has no .param nothing}

cleanupTests
