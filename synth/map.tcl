# The caller sets the environment variables read below.
yosys -import

set design $::env(TWINAGEBENCH_DESIGN)
set top $::env(TWINAGEBENCH_TOP)
set library $::env(TWINAGEBENCH_LIBRARY)
set helper $::env(TWINAGEBENCH_HELPER)
set netlist $::env(TWINAGEBENCH_NETLIST)
set clock_gate_test $::env(TWINAGEBENCH_CLOCK_GATE_TEST)

# cells outside the pipeline
set dont_use {}
foreach cell $::env(TWINAGEBENCH_DONT_USE) {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $library
read_liberty -lib $helper
read_verilog $design
hierarchy -check -top $top

# The inverters are helper cells in the design already, and abc refuses the
# one-cell helper library, so synth runs without abc.
synth -top $top -flatten -noabc

# An empty test pin means the pipeline has no gated stage. Each gated
# flip-flop has an enable port of its own, so one flip-flop is enough for a
# clock gate, and the gate's test pin is tied low.
if {$clock_gate_test ne ""} {
    clockgate -liberty $library {*}$dont_use -tie_lo $clock_gate_test -min_net_size 1
}
dfflibmap {*}$dont_use -liberty $library

# every cell is a library cell now
select -assert-none t:\$*
opt_clean -purge
check -assert
write_verilog -noattr -noexpr -nohex -nodec $netlist
