* @{title}
vin in 0 pwl(0 0 100p 0 200p 1.2)
r1 in out 1k
c1 out 0 100f

.control
set num_threads=1
tran 10p @{stop}
write rc.raw v(out)
.endc
.end
