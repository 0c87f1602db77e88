* BUF_X2 buffer, two stages
.subckt BUF_X2 A Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN2 Y n1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP2 Y n1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends BUF_X2
