* VOTE an input inverter that no group net reaches, feeding two copies
.subckt VOTE A AN Y1 Y2 VDD VSS
XNA AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPA AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 Y1 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y1 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 Y2 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 Y2 AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends VOTE
