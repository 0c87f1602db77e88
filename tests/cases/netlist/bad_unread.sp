* expect 3 XMP has ad=0.1p; only w, l, ng are read
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.1p
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BAD
