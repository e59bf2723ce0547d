seed = 1307
samples = 100
training = 70
[threshold
pmos_mv_um = 2.2
