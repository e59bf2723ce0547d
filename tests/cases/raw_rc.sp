* RC charged by a PWL source, read back by the raw-file tests
vin in 0 dc 0 ac 1 pwl(0 0 100p 0 300p 1.2)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 5p 4n
write rc.raw v(out) i(vin)
set filetype=ascii
write rc_ascii.raw v(out) i(vin)
set filetype=binary
set appendwrite
tran 20p 6n
write rc.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
unset appendwrite
ac dec 5 1meg 10g
write rc_ac_ascii.raw v(out)
set filetype=binary
write rc_ac.raw v(out)
quit
.endc
.end
