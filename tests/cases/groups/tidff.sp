* three master and slave copies, each pass device joins master i to slave i
.subckt TIDFF CLK VDD VSS
XNM1 nM1 M1 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
XPM1 nM1 M1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNP1 S1 CLK M1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNS1 nS1 S1 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
XPS1 nS1 S1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNM2 nM2 M2 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
XPM2 nM2 M2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNP2 S2 CLK M2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNS2 nS2 S2 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
XPS2 nS2 S2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNM3 nM3 M3 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
XPM3 nM3 M3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNP3 S3 CLK M3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNS3 nS3 S3 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
XPS3 nS3 S3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends TIDFF
