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
compose loads values @{timed_loads}
compose stops values @{stops}
compose steps values @{steps}
let index = 0
while index < length(loads)
  let load = loads[index]
  let stop = stops[index]
  let step = steps[index]
  alter @{timed_capacitor} $&load
  tran @{print_step} $&stop 0 $&step
  set name = load_{$&index}.raw
  write $name @{vectors}
  let index = index + 1
end
quit
.endc
.end
