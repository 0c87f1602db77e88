* CAPNODE: 1 pF from N to VSS, with 1e15 ohm beside it as the DC path
.subckt CAPNODE N VDD VSS
C1 N VSS 1p
R1 N VSS 1e15
.ends CAPNODE
