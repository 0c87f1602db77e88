* WIDE: an inverter whose NMOS is wider than the template's NMOS row
.subckt WIDE A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends WIDE
