* HADD: CO = A & B, S = A ^ B, from one NAND2 shared by both outputs
.subckt HADD A B S CO VDD VSS
XMN1 both_low A both_n VSS sg13_lv_nmos w=0.55u l=0.13u
XMN2 both_n B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP1 both_low A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP2 both_low B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN3 CO both_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 CO both_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN4 same both_low same_n VSS sg13_lv_nmos w=0.55u l=0.13u
XMN5 same_n A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMN6 same_n B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP4 same both_low VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP5 same A same_p VDD sg13_lv_pmos w=0.84u l=0.13u
XMP6 same_p B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN7 S same VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP7 S same VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends HADD
