* NOR2: two-input NOR sized like sg13g2_nor2_1
.subckt NOR2 A B Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 stack A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B stack VDD sg13_lv_pmos w=1.12u l=0.13u
.ends NOR2
