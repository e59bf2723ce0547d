[burst]
description = "A short burst of random data on a running clock."
cycles = 8
seed = 1

[burst.cells.sg13g2_dfrbp_2]
CLK = "clock"
D = "random 0.5"
RESET_B = "constant 1"
