* XOR2TG: XOR2 of two input inverters and two transmission gates
.subckt XOR2TG A B Y VDD VSS
XN1 an A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN2 bn B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 bn B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN3 Y B an VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 Y bn an VDD sg13_lv_pmos w=0.64u l=0.13u
XN4 Y bn A VSS sg13_lv_nmos w=0.42u l=0.13u
XP4 Y B A VDD sg13_lv_pmos w=0.64u l=0.13u
.ends XOR2TG
