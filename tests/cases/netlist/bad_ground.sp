* expect 4 net 0 is the global ground
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A 0 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BAD
