* two-input guard-gate with units, continuation and comments
.subckt GOOD A B Y VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP2 Y B p1 VDD sg13_lv_pmos
+ w=1120n l=130n ng=2  $ second finger pair
XMN2 Y B n1 VSS sg13_lv_nmos w = 0.74u l = 0.13u
XMN1 n1 A VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7
.ends GOOD
