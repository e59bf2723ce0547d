* @{title}
.lib cornerMOSlv.lib mos_tt
.include @{netlist}
.temp @{temperature}
.option noinit

VVDD VDD 0 @{vdd}
VVSS VSS 0 0
@{sources}
@{instances}
@{loads}

.control
set num_threads=1
@{analyses}
quit
.endc
.end
