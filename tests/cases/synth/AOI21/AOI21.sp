* AOI21: Y = !(A & B | C) sized like sg13g2_a21oi_1
.subckt AOI21 A B C Y VDD VSS
XMN1 Y A stack VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 stack B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 upper A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 upper B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y C upper VDD sg13_lv_pmos w=1.12u l=0.13u
.ends AOI21
