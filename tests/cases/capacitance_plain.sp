* a plain 3 fF load and a 2 fF coupling to an output, to check pin capacitance by charge
.subckt case_capacitor A Y VDD VSS
C1 A VSS 3f
C2 A Y 2f
R1 Y VSS 1k
.ends
