* BUF_X2 with finger counts written as SPICE numbers
.subckt NG_NUMBER A Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1e0
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1.0
XMN2 Y n1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2.0
XMP2 Y n1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2e0
.ends NG_NUMBER
