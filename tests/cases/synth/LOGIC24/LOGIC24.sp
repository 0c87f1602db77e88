* LOGIC24: Y = (A ^ B) & !(C & D) | !(D & E) of two input inverters, a transmission-gate XOR, two NAND2, an AOI21 and an output inverter, sized like the kit's _1 cells
.subckt LOGIC24 A B C D E Y VDD VSS
XMN1 a_low A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 a_low A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 b_low B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 b_low B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 difference A b_low VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 difference a_low b_low VDD sg13_lv_pmos w=1.12u l=0.13u
XMN4 difference a_low B VSS sg13_lv_nmos w=0.74u l=0.13u
XMP4 difference A B VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 nand_cd C cd_stack VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 cd_stack D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 nand_cd C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 nand_cd D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN7 nand_de D de_stack VSS sg13_lv_nmos w=0.74u l=0.13u
XMN8 de_stack E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP7 nand_de D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP8 nand_de E VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN9 y_low difference aoi_stack VSS sg13_lv_nmos w=0.74u l=0.13u
XMN10 aoi_stack nand_cd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN11 y_low nand_de VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP9 aoi_rail difference VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP10 aoi_rail nand_cd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP11 y_low nand_de aoi_rail VDD sg13_lv_pmos w=1.12u l=0.13u
XMN12 Y y_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP12 Y y_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends LOGIC24
