[burst]
description = "A short burst of random data on a running clock."
cycles = 8
seed = 1

[burst.cells.sg13g2_nand2_1]
A = "random 0.5"
B = "constant 1"
