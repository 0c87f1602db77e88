* INV_X4 inverter, four fingers
.subckt INV_X4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XMP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends INV_X4
