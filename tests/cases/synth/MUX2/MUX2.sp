* MUX2: Y = S ? D1 : D0 of two transmission gates, sized like sg13g2_mux2_1
.subckt MUX2 D0 D1 S Y VDD VSS
XMN1 select_low S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP1 select_low S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN2 zero_low D0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP2 zero_low D0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN3 one_low D1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP3 one_low D1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN4 middle select_low zero_low VSS sg13_lv_nmos w=0.74u l=0.13u
XMP4 middle S zero_low VDD sg13_lv_pmos w=1.00u l=0.13u
XMN5 middle S one_low VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 middle select_low one_low VDD sg13_lv_pmos w=1.00u l=0.13u
XMN6 Y middle VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 Y middle VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends MUX2
