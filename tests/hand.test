package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty_path [file join $root build lib mfab_tt.lib]
set ss_liberty_path [file join $root build lib mfab_ss.lib]
set netlist_path [file join $root build extracted mfab_inv_1.spice]
set scratch [file join $root build tests hand]
file delete -force $scratch
file mkdir $scratch

source [file join $root char liberty.tcl]

# HELPERS
# The built views are read in every test body, so a missing one fails there.
proc inverter {} {
    global liberty_path
    return [liberty::named_group [liberty::read $liberty_path] cell mfab_inv_1]
}

proc within {value expected low high} {
    set ratio [expr {$value / $expected}]
    if {$ratio < $low || $ratio > $high} {
        return [format "%.4g is %.3g times the hand figure %.4g, outside %s to %s" $value $ratio $expected $low $high]
    }
    return ok
}

# Runs an ngspice deck with the typical models, or those of the section and
# temperature given, in its own folder and returns the values it echoes as
# "name = value".
proc simulate {name body {section mos_tt} {temp 25}} {
    global scratch env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* $name\n.lib [file join $models cornerMOSlv.lib] $section\n.temp $temp\n$body\n.end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK_ROOT=$pdk_root PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed on $name: $log"
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc ports {} {
    global netlist_path
    set channel [open $netlist_path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt mfab_inv_1 (.*)$} $text -> ports]} {
        error "$netlist_path holds no subcircuit mfab_inv_1"
    }
    return $ports
}

# INPUT CAPACITANCE
# Hand figure: gate area times oxide capacitance of both devices.
#   W and L: mfab_inv_1 schematic, NMOS 0.70 x 0.13 um, PMOS 1.06 x 0.13 um
#   oxide: the kit's PSP parameters of sg13_lv_nmos and sg13_lv_pmos, toxo
#   2.2404 nm and 1.9704 nm (factor 1 in the typical section), epsroxo 3.9
#   Cn = 3.9 x 8.854e-12 / 2.2404e-9 x 0.70e-6 x 0.13e-6 = 1.403 fF
#   Cp = 3.9 x 8.854e-12 / 1.9704e-9 x 1.06e-6 x 0.13e-6 = 2.415 fF
# Depletion below threshold lowers charge over swing, and overlap, Miller and
# wiring raise it, so the band is 0.7 to 1.4 of 3.818 fF. Half or twice the
# figure falls outside it.
set hand_capacitance [expr {3.9 * 8.854e-12 * (0.70e-6 * 0.13e-6 / 2.2404e-9 + 1.06e-6 * 0.13e-6 / 1.9704e-9)}]

test capacitance-rise {rise capacitance of A against gate area times Cox} -body {
    set pin [liberty::named_group [inverter] pin A]
    within [expr {[liberty::value $pin rise_capacitance] * 1e-12}] $hand_capacitance 0.7 1.4
} -result ok

test capacitance-fall {fall capacitance of A against gate area times Cox} -body {
    set pin [liberty::named_group [inverter] pin A]
    within [expr {[liberty::value $pin fall_capacitance] * 1e-12}] $hand_capacitance 0.7 1.4
} -result ok

# LEAKAGE STATES
# Second simulation: each device alone at its state's bias. With A low the
# NMOS is off across VDD and the PMOS gate oxide sees VDD; with A high the
# PMOS is off and the NMOS gate oxide sees VDD. A swap of the two states is
# about a factor of 2 at typical.
proc lone_devices {} {
    simulate lone_devices {
vn dn 0 1.2
xnoff dn 0 0 0 sg13_lv_nmos w=0.70u l=0.13u pre_layout=0
vp sp 0 1.2
xpoff 0 sp sp sp sg13_lv_pmos w=1.06u l=0.13u pre_layout=0
vpg pg 0 1.2
xpgate pg 0 pg pg sg13_lv_pmos w=1.06u l=0.13u pre_layout=0
vng ng 0 1.2
xngate 0 ng 0 0 sg13_lv_nmos w=0.70u l=0.13u pre_layout=0
.control
set num_threads=1
op
let low = -1.2 * (i(vn) + i(vpg))
let high = -1.2 * (i(vp) + i(vng))
echo "low = $&low"
echo "high = $&high"
.endc}
}

proc leakage_when {condition} {
    foreach group [liberty::groups [inverter] leakage_power] {
        if {[liberty::value $group when] eq $condition} {
            return [expr {[liberty::value $group value] * 1e-12}]
        }
    }
    error "no leakage_power of mfab_inv_1 when $condition"
}

test leakage-low {leakage with A low against the NMOS off and the PMOS gate} -body {
    within [leakage_when !A] [dict get [lone_devices] low] 0.9 1.1
} -result ok

test leakage-high {leakage with A high against the PMOS off and the NMOS gate} -body {
    within [leakage_when A] [dict get [lone_devices] high] 0.9 1.1
} -result ok

# SWITCHING ENERGY
# Second simulation: ngspice's own integral of the supply current over each
# edge at the first grid point (6 ps from 20% to 80%, which is a 10 ps ramp,
# and 1 fF), less the after state's leakage and, where the output rises, the
# load's C V^2.
proc energy_bench {} {
    global netlist_path
    simulate energy "
.include \"$netlist_path\"
xdut [string map {A a Y y} [ports]] mfab_inv_1
vdd VDD 0 1.2
vss VSS 0 0
va a 0 pwl(0 0 1n 0 1.01n 1.2 3n 1.2 3.01n 0)
cload y 0 1f
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1p 5n 0 1p
meas tran q_fall integ i(vdd) from=1n to=3n
meas tran q_rise integ i(vdd) from=3n to=5n
meas tran i_high find i(vdd) at=2.9n
meas tran i_low find i(vdd) at=4.9n
let fall = -1.2 * (q_fall - i_high * 2n)
let rise = -1.2 * (q_rise - i_low * 2n) - 1f * 1.2 * 1.2
echo \"fall = \$&fall\"
echo \"rise = \$&rise\"
.endc"
}

proc first_entry {name} {
    set power [lindex [liberty::groups [liberty::named_group [inverter] pin Y] internal_power] 0]
    set table [liberty::table [lindex [liberty::groups $power $name] 0]]
    if {[lindex [dict get $table index_1] 0] != 0.006 || [lindex [dict get $table index_2] 0] != 0.001} {
        error "$name no longer starts at 0.006 ns and 0.001 pF"
    }
    return [expr {[lindex [dict get $table values] 0 0] * 1e-12}]
}

test energy-rise {rise_power at the first grid point against a second simulation} -body {
    within [first_entry rise_power] [dict get [energy_bench] rise] 0.9 1.1
} -result ok

test energy-fall {fall_power at the first grid point against a second simulation} -body {
    within [first_entry fall_power] [dict get [energy_bench] fall] 0.9 1.1
} -result ok

# MAXIMUM CAPACITANCE
# Second simulation at ss in a deck of its own: A rises and falls on straight
# ramps whose 20-80% time is A's max_transition, and Y drives a load 1% under
# or 1% over its max_capacitance. The slower edge of Y, timed by ngspice's own
# measure between the library's slew thresholds, must stay under
# max_transition below the figure and reach it above.
proc slow_edge {share} {
    global ss_liberty_path netlist_path
    set library [liberty::read $ss_liberty_path]
    set cell [liberty::named_group $library cell mfab_inv_1]
    set vdd [liberty::value $library nom_voltage]
    set lower [expr {[liberty::value $library slew_lower_threshold_pct_rise] / 100.0 * $vdd}]
    set upper [expr {[liberty::value $library slew_upper_threshold_pct_rise] / 100.0 * $vdd}]
    set limit [liberty::value [liberty::named_group $cell pin A] max_transition]
    set load [expr {[liberty::value [liberty::named_group $cell pin Y] max_capacitance] * $share}]
    set ramp [expr {$limit * $vdd / ($upper - $lower)}]
    set values [simulate max_capacitance_$share "
.include \"$netlist_path\"
xdut [string map {A a Y y} [ports]] mfab_inv_1
vdd VDD 0 $vdd
vss VSS 0 0
va a 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n $vdd 12n $vdd [expr {12 + $ramp}]n 0)
cload y 0 ${load}p
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1p 24n 0 2p
meas tran fall trig v(y) val=$upper fall=1 targ v(y) val=$lower fall=1
meas tran rise trig v(y) val=$lower rise=1 targ v(y) val=$upper rise=1
echo \"fall = \$&fall\"
echo \"rise = \$&rise\"
.endc" mos_ss [liberty::value $library nom_temperature]]
    set slowest [expr {max([dict get $values fall], [dict get $values rise]) * 1e9}]
    return [format "%s: %.4g ns at %.4g pF against max_transition %.4g ns" \
        [expr {$slowest < $limit ? "under" : "reached"}] $slowest $load $limit]
}

test max-capacitance-under {1% under max_capacitance the slower ss edge of Y stays under max_transition} -body {
    slow_edge 0.99
} -match glob -result {under: *}

test max-capacitance-over {1% over max_capacitance the slower ss edge of Y reaches max_transition} -body {
    slow_edge 1.01
} -match glob -result {reached: *}

test max-capacitance-corners {the tt and ss libraries carry one max_capacitance for Y and one max_transition for A} -body {
    lassign [lmap path [list $liberty_path $ss_liberty_path] {
        set cell [liberty::named_group [liberty::read $path] cell mfab_inv_1]
        list [liberty::value [liberty::named_group $cell pin Y] max_capacitance] \
            [liberty::value [liberty::named_group $cell pin A] max_transition]
    }] typical slow
    expr {$typical eq $slow ? "same" : "tt $typical, ss $slow"}
} -result same

cleanupTests
