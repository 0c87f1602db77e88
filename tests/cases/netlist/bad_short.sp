* expect 4 below the minimum gate length of 0.13 um (Gat.a)
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.125u
.ends BAD
