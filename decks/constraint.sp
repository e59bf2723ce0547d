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
tran @{step} @{stop} 0 @{step}
write trial.raw @{vectors}
quit
.endc
.end
