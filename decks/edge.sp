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
* compose makes a scalar of a single value, which cannot be indexed, so each list ends in an unused 0
compose loads values @{timed_loads} 0
compose stops values @{stops} 0
compose steps values @{steps} 0
let index = 0
while index < length(loads) - 1
  let load = loads[index]
  let stop = stops[index]
  let step = steps[index]
  alter @{timed_capacitor} $&load
  tran $&step $&stop 0 $&step
  set name = load_{$&index}.raw
  write $name @{vectors}
  let index = index + 1
end
quit
.endc
.end
