* MAJ3 majority gate of three rotated series pairs and an output inverter
.subckt MAJ3 A B C Y VDD VSS
XN1A X A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1B n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2A X B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2B n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3A X C n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3B n3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1A X A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1B p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2A X B p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2B p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3A X C p3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3B p3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNO Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPO Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends MAJ3
