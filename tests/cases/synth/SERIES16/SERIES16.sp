* SERIES16: a weak inverter whose pull-down is sixteen devices in series and pull-up sixteen in parallel
.subckt SERIES16 A Y VDD VSS
XMN1 Y A s1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 s1 A s2 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 s2 A s3 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 s3 A s4 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 s4 A s5 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 s5 A s6 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 s6 A s7 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN8 s7 A s8 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN9 s8 A s9 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN10 s9 A s10 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN11 s10 A s11 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN12 s11 A s12 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN13 s12 A s13 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN14 s13 A s14 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN15 s14 A s15 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN16 s15 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP7 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP8 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP9 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP10 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP11 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP12 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP13 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP14 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP15 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP16 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends SERIES16
