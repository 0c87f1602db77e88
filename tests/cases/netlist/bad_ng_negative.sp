* expect 3 XMP: ng=-1 is not a positive whole number
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=-1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BAD
