* MIXED: a NAND2 whose A gates are long and whose B gates are short, around a shared output contact
.subckt MIXED A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.6u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.6u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends MIXED
