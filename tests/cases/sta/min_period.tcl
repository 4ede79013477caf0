set cases [file join $env(ROOT) tests cases sta]
read_liberty [file join $cases two_flop.lib]
read_verilog [file join $cases two_flop.v]
link_design two_flop
read_spef [file join $cases two_flop.spef]
create_clock -name clk -period 1 [get_ports clk]
set_propagated_clock [get_clocks clk]

proc min_period {label} {
    sta::redirect_string_begin
    report_clock_min_period
    puts "$label [string trim [sta::redirect_string_end]]"
}

# BOTH EDGES IN BOTH FLOPS
min_period both

# OPPOSITE EDGES
set_case_analysis 0 [get_ports {ma_first mb_second}]
set_case_analysis 1 [get_ports {mb_first ma_second}]
min_period opposite
