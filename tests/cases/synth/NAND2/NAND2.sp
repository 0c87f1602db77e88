* NAND2: two-input NAND sized like sg13g2_nand2_1
.subckt NAND2 A B Y VDD VSS
XMN1 Y A stack VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 stack B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends NAND2
