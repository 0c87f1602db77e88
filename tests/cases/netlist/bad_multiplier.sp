* expect 3 m= is not accepted
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=2
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BAD
