* TGATE: a transmission gate, whose rows have no supply contact
.subckt TGATE A Y E EN VDD VSS
XMN Y E A VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y EN A VDD sg13_lv_pmos w=1.12u l=0.13u
.ends TGATE
