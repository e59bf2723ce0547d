* @{title}
.lib cornerMOSlv.lib mos_tt
@{includes}
.temp @{temperature}
.option noinit

VVDD VDD 0 @{vdd}
VVSS VSS 0 0
@{sources}
@{instances}
@{loads}

.control
set num_threads=1
tran @{step} @{stop} 0 @{step}
write pipeline.raw @{vectors}
quit
.endc
.end
