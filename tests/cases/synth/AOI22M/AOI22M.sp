* AOI22M: an AOI22 with every device at the least width
.subckt AOI22M A1 A2 B1 B2 Y VDD VSS
XNA1 Y A1 na VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNA2 na A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNB1 Y B1 nb VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNB2 nb B2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPA1 pm A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPA2 pm A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPB1 Y B1 pm VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPB2 Y B2 pm VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends AOI22M
