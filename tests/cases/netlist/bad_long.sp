* expect 4 XMN: l=1e30u (1e+30 um) is longer than the largest gate length of 4.0 um
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=1e30u
.ends BAD
