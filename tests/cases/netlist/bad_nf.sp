* expect 4 XMN has nf=3; the sg13_lv models have no nf
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u nf=3
.ends BAD
