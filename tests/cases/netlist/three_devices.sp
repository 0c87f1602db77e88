* GG2 without XMP2, so p1 reaches one device only
.subckt THREE_DEVICES A B Y VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN2 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends THREE_DEVICES
