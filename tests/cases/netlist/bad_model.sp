* expect 4 unknown model sg13_hv_nmos
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ends BAD
