# The caller sets the environment variables read below.
yosys -import

set design $::env(TWINAGEBENCH_DESIGN)
set top $::env(TWINAGEBENCH_TOP)
set library $::env(TWINAGEBENCH_LIBRARY)
set helper $::env(TWINAGEBENCH_HELPER)
set netlist $::env(TWINAGEBENCH_NETLIST)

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
dfflibmap {*}$dont_use -liberty $library

# every cell is a library cell now
select -assert-none t:\$*
opt_clean -purge
check -assert
write_verilog -noattr -noexpr -nohex -nodec $netlist
