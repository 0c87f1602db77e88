* DUO two inverters, one per copy of a sensitive group
.subckt DUO A1 A2 Y1 Y2 VDD VSS
XN1 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends DUO
