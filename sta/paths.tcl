# The caller sets the environment variables read below.
set library $::env(TWINAGEBENCH_LIBRARY)
set helper $::env(TWINAGEBENCH_HELPER)
set netlist $::env(TWINAGEBENCH_NETLIST)
set top $::env(TWINAGEBENCH_TOP)
set clock_transition $::env(TWINAGEBENCH_CLOCK_TRANSITION)
set load $::env(TWINAGEBENCH_LOAD)
set path_limit $::env(TWINAGEBENCH_PATH_LIMIT)
set report $::env(TWINAGEBENCH_REPORT)

read_liberty $library
read_liberty $helper
read_verilog $netlist
link_design $top

# clock
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
# With propagated clocks OpenSTA takes the clock pins' slew from the port's
# input transition, not from set_clock_transition.
set_input_transition $clock_transition [get_ports clk]

# outputs
set_load $load [all_outputs]

# The outputs carry no output delay, so their paths are unconstrained whatever
# setup checks the library holds, and -unconstrained reports them.
# The group count is far above the pipeline's, so that an extra endpoint shows.
# The expanded clock starts every path at the clock port and lists the clock
# network, where a clock gate's delay would otherwise hide in the latency.
foreach edge {-rise_to -fall_to} {
    report_checks -unconstrained -path_delay max $edge [all_outputs] \
        -group_path_count $path_limit -endpoint_path_count 1 \
        -format full_clock_expanded \
        -fields {capacitance slew} -digits 4 -no_line_splits >> $report
}
