* CHAIN7: seven inverters in a chain
.subckt CHAIN7 A Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 n3 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN4 n4 n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP4 n4 n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 n5 n4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 n5 n4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN6 n6 n5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 n6 n5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN7 Y n6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP7 Y n6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends CHAIN7
