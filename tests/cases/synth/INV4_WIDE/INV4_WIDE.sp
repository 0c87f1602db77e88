* INV4_WIDE: a four-finger inverter whose NMOS fingers are 0.94 um wide
.subckt INV4_WIDE A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=3.76u l=0.13u ng=4
XMP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends INV4_WIDE
