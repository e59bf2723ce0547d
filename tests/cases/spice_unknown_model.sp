* RC deck with a diode whose model is defined nowhere
vin in 0 pwl(0 0 100p 0 200p 1.2)
r1 in out 1k
c1 out 0 100f
d1 out 0 spice_no_such_diode

.control
set num_threads=1
tran 10p 1n
write rc.raw v(out)
quit
.endc
.end
