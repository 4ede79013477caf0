package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/sta
set scratch build/tests/sta
file delete -force $scratch
file mkdir $scratch

# HAND FIGURES
# mode_flop launches Q 0.045 ns after a capturing edge and needs D 0.015 ns
# before the next one. MA low enables the rising edge and MB low the falling.
# On opposite edges each path has half a period:
#   T / 2 = 0.045 + 0.015 = 0.06, so T = 0.12 ns
# with setup 0.016:  T = 2 x (0.045 + 0.016) = 0.122 ns
# both flops on the rising edge (mode same):  T = 0.045 + 0.015 = 0.06 ns
# two buffers of 0.03 ns between ports on the virtual clock:  T = 0.06 ns
# mode_flop also needs D held 0.015 ns after each enabled edge. long_hold_flop
# is the same flop with a rising-edge hold of 0.05 ns, or 0.044 ns. Hold slack
# is CLK-to-Q less hold on one edge; between opposite edges the capturing edge
# lies half a period before the launching one, which adds T / 2:
#   mode_flop on one edge:  0.045 - 0.015 = 0.03 ns
#   mode_flop on opposite edges at T = 0.12:  0.06 + 0.045 - 0.015 = 0.09 ns
#   into long_hold_flop on one edge:  0.045 - 0.05 = -0.005 ns
#   the same with hold 0.044:  0.045 - 0.044 = +0.001 ns
#   into long_hold_flop from a falling edge at T = 0.12:  0.06 + 0.045 - 0.05 = 0.055 ns
#   the buffer chain against zero output delay:  0.03 + 0.03 = 0.06 ns
set opposite {opposite {ma_first 0 mb_first 1 ma_second 1 mb_second 0}}
set same {same {ma_first 0 mb_first 1 ma_second 0 mb_second 1}}
set gated {gated {ma_first 1 mb_first 1 ma_second 1 mb_second 1}}
set both {both {ma_first 0 mb_first 0 ma_second 0 mb_second 0}}

# HELPERS
proc run_sta {settings} {
    global cases scratch opposite
    set values [dict create \
        NETLIST $cases/two_flop.v \
        TOP two_flop \
        LIBERTY $cases/two_flop.lib \
        SPEF $cases/two_flop.spef \
        CLOCK clk \
        MODES [list $opposite] \
        REPORT $scratch/report.txt]
    set values [dict merge $values $settings]
    set command [list env]
    dict for {name value} $values {
        lappend command $name=$value
    }
    set status [catch {exec {*}$command sta -no_init -exit block/sta.tcl 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "error $code"
        }
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^(period|hold|worst|sta\.tcl:|Endpoint:) }]
    return [list $status $lines]
}

proc outcome {settings} {
    lassign [run_sta $settings] status lines
    return "$status [join [lsearch -all -inline -glob $lines {sta.tcl: *}] \n]"
}

proc picoseconds {lines kind mode} {
    set line [lsearch -inline -glob $lines "$kind $mode *"]
    if {![regexp {^\S+ \S+ (\d+\.\d{4}) ns toggle \d+\.\d{3} GHz$} $line -> period]} {
        error "no $kind line for mode $mode in '[join $lines {; }]'"
    }
    return [expr {round($period * 1000)}]
}

# OpenSTA keeps times in single precision, so the slack at a period equal to
# the hand figure can come out a few attoseconds below zero and the period
# lands 1 ps high. A period below the hand figure is never accepted.
proc near {picoseconds hand} {
    if {$picoseconds < $hand || $picoseconds > $hand + 1} {
        return "$picoseconds ps is not the hand figure $hand ps or 1 ps above it"
    }
    return ok
}

# PERIOD
test hand-period {two flops on opposite edges meet the hand figure 0.12 ns} -body {
    lassign [run_sta {}] status lines
    list $status [near [picoseconds $lines period opposite] 120] [near [picoseconds $lines worst opposite] 120]
} -result {0 ok ok}

# A clock pin that needs 0.08 ns high and low takes a period of at least
# 2 x 0.08 = 0.16 ns, more than the 0.12 ns of the opposite-edge paths. At
# 0.059 ns the pulse width allows 0.118 ns, and the paths keep 0.12 ns.
test pulse-width {a minimum pulse width of 0.08 ns sets the period to 0.16 ns} -body {
    lassign [run_sta [list LIBERTY $cases/pulse_080.lib]] status lines
    list $status [near [picoseconds $lines period opposite] 160]
} -result {0 ok}

test pulse-width-below {a minimum pulse width of 0.059 ns leaves the period of the paths, 0.12 ns} -body {
    lassign [run_sta [list LIBERTY $cases/pulse_059.lib]] status lines
    list $status [near [picoseconds $lines period opposite] 120]
} -result {0 ok}

test report-file {REPORT holds the half-period path and the worst hold path of each mode and the worst period} -body {
    run_sta {}
    set channel [open $scratch/report.txt]
    set text [read $channel]
    close $channel
    list [lsearch -all -inline -regexp [split $text \n] {^(mode |worst |Startpoint:|Endpoint:|Path Type:)}] \
        [regexp -all {slack \(MET\)} $text]
} -match glob -result {{{mode opposite period 0.12* ns toggle * GHz} {Startpoint: * edge-triggered flip-flop clocked by clk)} {Endpoint: * edge-triggered flip-flop clocked by clk)} {Path Type: max} {mode opposite hold slack 0.0900 ns at */D} {Startpoint: * edge-triggered flip-flop clocked by clk)} {Endpoint: * edge-triggered flip-flop clocked by clk)} {Path Type: min} {worst opposite 0.12* ns toggle * GHz}} 2}

# report_clock_min_period is shown here to record why the script bisects.
test min-period {report_clock_min_period on the same case gives 0.06 ns with both edges and 0.00 on opposite edges} -body {
    set status [catch {exec env ROOT=$root sta -no_init -exit $cases/min_period.tcl 2>@1} output]
    list $status [lsearch -all -inline -regexp [split $output \n] {^(both|opposite) }]
} -result {0 {{both clk period_min = 0.06 fmax = 16666.63} {opposite clk period_min = 0.00 fmax = inf}}}

test setup-016 {a setup 1 ps longer gives 0.122 ns, which the bisection tells from 0.12 ns} -body {
    lassign [run_sta [list LIBERTY $cases/setup_016.lib]] status lines
    set period [picoseconds $lines period opposite]
    list $status [near $period 122] [expr {$period > 121}]
} -result {0 ok 1}

test liberty-ps-units {a Liberty in ps gives the same period in ns} -body {
    lassign [run_sta [list LIBERTY $cases/ps_units.lib]] status lines
    list $status [near [picoseconds $lines worst opposite] 120]
} -result {0 ok}

test default-mode {with no MODES the one mode all times both edges of both flops} -body {
    lassign [run_sta {MODES {}}] status lines
    list $status [near [picoseconds $lines period all] 120] [llength [lsearch -all -glob $lines {period *}]]
} -result {0 ok 1}

test virtual-clock {with no CLOCK a combinational block is timed port to port on the virtual clock} -body {
    lassign [run_sta [list NETLIST $cases/chain.v TOP chain LIBERTY $cases/chain.lib SPEF $cases/chain.spef CLOCK {} MODES {}]] status lines
    list $status [near [picoseconds $lines worst all] 60]
} -result {0 ok}

# MODES
test modes-longer-last {with the 0.06 ns mode first, the worst is the 0.12 ns mode} -body {
    lassign [run_sta [list MODES [list $same $opposite]]] status lines
    list $status [near [picoseconds $lines period same] 60] [near [picoseconds $lines period opposite] 120] \
        [near [picoseconds $lines worst opposite] 120]
} -result {0 ok ok ok}

test modes-longer-first {with the 0.12 ns mode first, the worst is still the 0.12 ns mode} -body {
    lassign [run_sta [list MODES [list $opposite $same]]] status lines
    list $status [near [picoseconds $lines period same] 60] [near [picoseconds $lines period opposite] 120] \
        [near [picoseconds $lines worst opposite] 120]
} -result {0 ok ok ok}

# Mode rising leaves MB free, so both falling edges stay enabled unless the MB
# settings of mode same are still in force.
test modes-removed {the case analysis of one mode is removed before the next} -body {
    lassign [run_sta [list MODES [list $same {rising {ma_first 0 ma_second 0}}]]] status lines
    list $status [near [picoseconds $lines period same] 60] [near [picoseconds $lines period rising] 120]
} -result {0 ok ok}

test mode-gated {a mode that disables every edge leaves no timed path and fails} -body {
    outcome [list MODES [list $gated]]
} -match glob -result {1 sta.tcl: mode gated: no timed path*}

test mode-net {a mode may name a net, and the case reaches every pin on it} -body {
    outcome {MODES {{held {q_first 0 q_second 0}}}}
} -match glob -result {1 sta.tcl: mode held: no timed path*}

test mode-unknown {a mode naming no pin, port or net fails} -body {
    outcome {MODES {{typo {ma_frist 0}}}}
} -result {1 sta.tcl: mode typo: no pin, port or net named ma_frist in two_flop}

test mode-value {a mode value other than 0 or 1 fails} -body {
    outcome {MODES {{half {ma_first 2}}}}
} -result {1 sta.tcl: mode half: ma_first is set to '2', not 0 or 1}

test modes-garbled {a MODES value that is not a Tcl list fails} -body {
    outcome [list MODES "\{opposite \{ma_first 0\}"]
} -result "1 sta.tcl: MODES is not a Tcl list: \{opposite \{ma_first 0\}"

test mode-twice {a mode named twice fails} -body {
    outcome [list MODES [list $same $same]]
} -result {1 sta.tcl: MODES names mode same twice}

test clock-unknown {a CLOCK that is not a port fails} -body {
    outcome {CLOCK clock}
} -result {1 sta.tcl: CLOCK clock is not a port of two_flop}

# HOLD
proc hold_lines {lines} {
    lsearch -all -inline -glob $lines {hold *}
}

# Both flops launch and capture on the same edges, so the worst hold path may
# end at either D.
test hold-opposite {two flops on opposite edges hold by the hand figure 0.09 ns at 0.12 ns} -body {
    lassign [run_sta {}] status lines
    list $status [hold_lines $lines]
} -match glob -result {0 {{hold opposite slack 0.0900 ns at */D}}}

test hold-same {two flops on the same edge hold by the hand figure 0.03 ns} -body {
    lassign [run_sta [list MODES [list $same]]] status lines
    list $status [hold_lines $lines]
} -match glob -result {0 {{hold same slack 0.0300 ns at */D}}}

test hold-chain {a buffer chain on the virtual clock holds by its delay 0.06 ns at the output port} -body {
    lassign [run_sta [list NETLIST $cases/chain.v TOP chain LIBERTY $cases/chain.lib SPEF $cases/chain.spef CLOCK {} MODES {}]] status lines
    list $status [hold_lines $lines]
} -result {0 {{hold all slack 0.0600 ns at out}}}

test hold-violation {a hold 0.005 ns longer than CLK-to-Q fails at the D of the long hold flop, with its path} -body {
    file delete $scratch/violation.txt
    lassign [run_sta [list NETLIST $cases/hold_first.v LIBERTY $cases/hold_050.lib MODES [list $same] REPORT $scratch/violation.txt]] status lines
    list $status [lsearch -all -inline -regexp $lines {^(hold|Endpoint:|sta\.tcl:) }] [file exists $scratch/violation.txt]
} -result {1 {{hold same slack -0.0050 ns at first/D} {Endpoint: first (rising edge-triggered flip-flop clocked by clk)} {sta.tcl: hold slack is negative in mode same at first/D (-0.0050 ns)}} 0}

test hold-violation-second {with the long hold flop second, the violation is named at second/D} -body {
    lassign [run_sta [list NETLIST $cases/hold_second.v LIBERTY $cases/hold_050.lib MODES [list $same]]] status lines
    list $status [hold_lines $lines] [lsearch -all -inline -glob $lines {sta.tcl: *}]
} -result {1 {{hold same slack -0.0050 ns at second/D}} {{sta.tcl: hold slack is negative in mode same at second/D (-0.0050 ns)}}}

test hold-margin {a hold 0.001 ns shorter than CLK-to-Q passes} -body {
    lassign [run_sta [list NETLIST $cases/hold_first.v LIBERTY $cases/hold_044.lib MODES [list $same]]] status lines
    list $status [hold_lines $lines]
} -result {0 {{hold same slack 0.0010 ns at first/D}}}

test hold-modes-violating-first {of modes same and opposite only same violates, and the run fails naming it} -body {
    lassign [run_sta [list NETLIST $cases/hold_first.v LIBERTY $cases/hold_050.lib MODES [list $same $opposite]]] status lines
    list $status [hold_lines $lines] [lsearch -all -inline -glob $lines {sta.tcl: *}]
} -result {1 {{hold same slack -0.0050 ns at first/D} {hold opposite slack 0.0550 ns at first/D}} {{sta.tcl: hold slack is negative in mode same at first/D (-0.0050 ns)}}}

test hold-modes-violating-last {with the violating mode listed last, the run still fails naming it} -body {
    lassign [run_sta [list NETLIST $cases/hold_first.v LIBERTY $cases/hold_050.lib MODES [list $opposite $same]]] status lines
    list $status [hold_lines $lines] [lsearch -all -inline -glob $lines {sta.tcl: *}]
} -result {1 {{hold opposite slack 0.0550 ns at first/D} {hold same slack -0.0050 ns at first/D}} {{sta.tcl: hold slack is negative in mode same at first/D (-0.0050 ns)}}}

test hold-modes-both-violating {two violating modes are both named} -body {
    outcome [list NETLIST $cases/hold_first.v LIBERTY $cases/hold_050.lib MODES [list $same $both]]
} -result {1 sta.tcl: hold slack is negative in mode same at first/D (-0.0050 ns), mode both at first/D (-0.0050 ns)}

test hold-missing {a flop with setup but no hold arcs leaves hold undecided and fails} -body {
    outcome [list LIBERTY $cases/no_hold.lib]
} -result {1 sta.tcl: mode opposite: no hold-timed path (worst hold slack '1.0000000433293989e+39' at 0.12 ns)}

# LIMITS
# Ten doublings of 1024 ps make 1048.576 ns the longest period tried.
test longest {a period of 1048.574 ns, 2 ps inside the longest tried, is found} -body {
    lassign [run_sta [list LIBERTY $cases/longest.lib]] status lines
    list $status [near [picoseconds $lines worst opposite] 1048574]
} -result {0 ok}

test past-longest {a period of 1048.578 ns, 2 ps past the longest tried, fails} -body {
    outcome [list LIBERTY $cases/past_longest.lib]
} -result {1 sta.tcl: mode opposite: slack is still negative at 1048.576 ns after 10 doublings}

test shortest {a period of 1.02 ps, just above the shortest tried, comes out as 2 ps} -body {
    lassign [run_sta [list LIBERTY $cases/shortest.lib]] status lines
    list $status [picoseconds $lines worst opposite]
} -result {0 2}

test past-shortest {a period of 0.98 ps, under the shortest tried, fails} -body {
    outcome [list LIBERTY $cases/past_shortest.lib]
} -result {1 sta.tcl: mode opposite: slack is not negative even at 0.001 ns}

# LIBERTY
# two_flop.lib carries revision 1.0.0, a string that looks like a number as in
# the kit's SRAM Liberty, so every passing case shows it is not taken for a
# garbled value.
test liberty-garbled-number {a table value that is not a number fails} -body {
    outcome [list LIBERTY $cases/garbled_number.lib]
} -match glob -result "1 sta.tcl: Liberty $cases/garbled_number.lib: Warning 1310: $cases/garbled_number.lib line 94, 0.04x5 is not a float.*"

test liberty-garbled-value {an attribute value that OpenSTA reads in part fails} -body {
    outcome [list LIBERTY $cases/garbled_value.lib]
} -result "1 sta.tcl: Liberty $cases/garbled_value.lib line 50: '0.0.01' is not a number"

test liberty-truncated {a Liberty file cut short fails} -body {
    outcome [list LIBERTY $cases/truncated.lib]
} -result "1 sta.tcl: Liberty $cases/truncated.lib: Error: 164 $cases/truncated.lib line 72, syntax error"

test liberty-garbled-name {a damaged attribute name fails} -constraints knownMiss -body {
    outcome [list LIBERTY $cases/garbled_name.lib]
} -match glob -result {1 sta.tcl: Liberty *}

test liberty-missing {a Liberty file that does not exist fails} -body {
    outcome [list LIBERTY $cases/no_such.lib]
} -result "1 sta.tcl: Liberty $cases/no_such.lib: no such file"

test liberty-second-missing {a missing second file of the LIBERTY list fails} -body {
    outcome [list LIBERTY [list $cases/two_flop.lib $cases/no_such.lib]]
} -result "1 sta.tcl: Liberty $cases/no_such.lib: no such file"

test liberty-unset {an empty LIBERTY fails} -body {
    outcome {LIBERTY {}}
} -result {1 sta.tcl: LIBERTY is not set}

# NETLIST
test netlist-garbled {a netlist with a syntax error fails} -body {
    outcome [list NETLIST $cases/garbled.v]
} -result "1 sta.tcl: netlist $cases/garbled.v: Error: 171 $cases/garbled.v line 14, syntax error"

test netlist-unknown-cell {a netlist cell missing from the Liberty fails the link} -body {
    outcome [list NETLIST $cases/unknown_cell.v]
} -result "1 sta.tcl: link of two_flop: Warning 198: $cases/unknown_cell.v line 15, module latch_flop not found. Creating black box for second."

test netlist-top {a TOP that the netlist does not hold fails the link} -body {
    outcome {TOP three_flop}
} -result {1 sta.tcl: link of three_flop: Error: 1398 three_flop is not a verilog module.}

test netlist-missing {a netlist that does not exist fails} -body {
    outcome [list NETLIST $cases/no_such.v]
} -result "1 sta.tcl: netlist $cases/no_such.v: no such file"

# SPEF
test spef-garbled {a SPEF with a damaged number fails} -body {
    outcome [list SPEF $cases/garbled.spef]
} -result "1 sta.tcl: SPEF $cases/garbled.spef: Error: 1670 $cases/garbled.spef line 54, syntax error"

test spef-truncated {a SPEF cut short fails} -body {
    outcome [list SPEF $cases/truncated.spef]
} -match glob -result "1 sta.tcl: SPEF $cases/truncated.spef: Error: 1670 $cases/truncated.spef line *, syntax error"

test spef-foreign-pin {a SPEF naming a pin the netlist does not have fails} -body {
    outcome [list SPEF $cases/foreign_pin.spef]
} -result "1 sta.tcl: SPEF $cases/foreign_pin.spef: Warning 1647: $cases/foreign_pin.spef line 95, pin second:DX not found."

test spef-unannotated {a SPEF that leaves out a net fails} -body {
    outcome [list SPEF $cases/unannotated.spef]
} -result "1 sta.tcl: SPEF $cases/unannotated.spef leaves nets of two_flop without parasitics, driven by second/Q"

test spef-open-output {an output pin left open needs no parasitics, and the period is the two flops' own} -body {
    lassign [run_sta [list NETLIST $cases/open_output.v SPEF $cases/open_output.spef]] status lines
    list $status [lsearch -all -inline $lines {worst *}]
} -result {0 {{worst opposite 0.1200 ns toggle 8.333 GHz}}}

test spef-open-output-connected {the same pin on a net the SPEF leaves out fails} -body {
    set netlist [file join $scratch connected_output.v]
    set channel [open $cases/open_output.v]
    set text [read $channel]
    close $channel
    set channel [open $netlist w]
    puts -nonewline $channel [string map {".Q());" ".Q(q_spare));" "wire q_second;" "wire q_second;\n  wire q_spare;"} $text]
    close $channel
    outcome [list NETLIST $netlist SPEF $cases/open_output.spef]
} -result "1 sta.tcl: SPEF $cases/open_output.spef leaves nets of two_flop without parasitics, driven by spare/Q"

test spef-partial {a SPEF that leaves out one load of a net fails} -body {
    outcome [list SPEF $cases/partial.spef]
} -result "1 sta.tcl: SPEF $cases/partial.spef leaves nets of two_flop without parasitics, driven by first/Q"

test spef-missing {a SPEF that does not exist fails} -body {
    outcome [list SPEF $cases/no_such.spef]
} -result "1 sta.tcl: SPEF $cases/no_such.spef: no such file"

test spef-unset {an empty SPEF fails} -body {
    outcome {SPEF {}}
} -result {1 sta.tcl: SPEF is not set}

# REPORT
test report-folder-missing {a REPORT in a folder that does not exist fails} -body {
    outcome [list REPORT $scratch/no_such/report.txt]
} -match glob -result "1 sta.tcl: REPORT $scratch/no_such/report.txt: couldn't open *"

test report-after-failure {a run that fails writes no REPORT} -body {
    file delete $scratch/failed.txt
    lassign [run_sta [list LIBERTY $cases/past_longest.lib REPORT $scratch/failed.txt]] status lines
    list $status [file exists $scratch/failed.txt]
} -result {1 0}

cleanupTests
