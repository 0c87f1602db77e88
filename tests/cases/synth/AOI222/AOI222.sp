* AOI222: Y = !(A1 & A2 | B1 & B2 | C1 & C2)
.subckt AOI222 A1 A2 B1 B2 C1 C2 Y VDD VSS
XMN1 Y A1 a_n VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 a_n A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y B1 b_n VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 b_n B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 Y C1 c_n VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 c_n C2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 upper A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 upper A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 lower B1 upper VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 lower B2 upper VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y C1 lower VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 Y C2 lower VDD sg13_lv_pmos w=1.12u l=0.13u
.ends AOI222
