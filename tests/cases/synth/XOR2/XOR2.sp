* XOR2: complementary static XOR with input inverters, sized like sg13g2_xor2_1
.subckt XOR2 A B Y VDD VSS
XMN1 a_low A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP1 a_low A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMN2 b_low B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP2 b_low B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMN3 Y A both VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 both B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 Y a_low neither VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 neither b_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 Y A only_b VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 only_b b_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y a_low only_a VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 only_a B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends XOR2
