* triple-interlocked latch, one clock pair, for the groups reader
.subckt TILAT D1 D2 D3 CLK CLKN Q1 Q2 Q3 VDD VSS
XPI1 nQ1 Q1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNI1 nQ1 Q1 VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XPI2 nQ2 Q2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNI2 nQ2 Q2 VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XPI3 nQ3 Q3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XNI3 nQ3 Q3 VSS VSS sg13_lv_nmos w=0.54u l=0.13u
XPG1A p1 nQ1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPG1B Q3 nQ2 p1 VDD sg13_lv_pmos w=0.30u l=0.13u
XNG1B Q3 nQ2 n1 VSS sg13_lv_nmos w=0.20u l=0.13u
XNG1A n1 nQ1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XPG2A p2 nQ2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPG2B Q1 nQ3 p2 VDD sg13_lv_pmos w=0.30u l=0.13u
XNG2B Q1 nQ3 n2 VSS sg13_lv_nmos w=0.20u l=0.13u
XNG2A n2 nQ2 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XPG3A p3 nQ1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPG3B Q2 nQ3 p3 VDD sg13_lv_pmos w=0.30u l=0.13u
XNG3B Q2 nQ3 n3 VSS sg13_lv_nmos w=0.20u l=0.13u
XNG3A n3 nQ1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XNT1 Q1 CLK D1 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT1 Q1 CLKN D1 VDD sg13_lv_pmos w=1.12u l=0.13u
XNT2 Q2 CLK D2 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT2 Q2 CLKN D2 VDD sg13_lv_pmos w=1.12u l=0.13u
XNT3 Q3 CLK D3 VSS sg13_lv_nmos w=0.74u l=0.13u
XPT3 Q3 CLKN D3 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends TILAT
