* expect 4 XMN: w=1e6u gives 1e+06 um per finger, more than the cell height
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=1e6u l=0.13u
.ends BAD
