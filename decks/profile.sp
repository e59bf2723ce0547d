* @{title}
.lib cornerMOSlv.lib mos_tt
.include @{netlist}
.temp @{temperature}
.option noinit

VVDD VDD 0 @{vdd}
VVSS VSS 0 0
@{sources}
XDUT @{ports} @{cell}
@{loads}

.control
set num_threads=1
* the step resolves stress intervals of a clock period, not delays, so it is coarser than the edge decks' step
tran @{step} @{stop} 0 @{step}
write stress.raw @{vectors}
quit
.endc
.end
