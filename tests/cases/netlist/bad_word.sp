* expect 3 garbled line
.subckt BAD A Y VDD VSS
R1 Y A 1k
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BAD
