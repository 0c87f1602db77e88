* OAI21: Y = !((A | B) & C) sized like sg13g2_o21ai_1
.subckt OAI21 A B C Y VDD VSS
XMN1 lower A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 lower B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C lower VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 stack A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B stack VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends OAI21
