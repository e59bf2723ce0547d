seed = 1307
samples = 100
training = 98

[threshold]
pmos_mv_um = 2.2
nmos_mv_um = 3.9

[length]
sigma_nm = 2.0
