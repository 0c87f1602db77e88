* CHAIN_NG four inverters, the last NMOS with two fingers and its PMOS with one
.subckt CHAIN_NG A Y VDD VSS
XN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN4 Y n3 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP4 Y n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends CHAIN_NG
