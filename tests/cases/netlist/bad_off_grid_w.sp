* expect 3 XMP: w=0.742u (0.742 um) is off the 0.005 um manufacturing grid
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.742u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BAD
