* RING: a hardened inverter whose long gates make the cell wider than its tie rings allow
.subckt RING A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=3.5u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=3.5u ng=1
XMN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=3.5u ng=1
XMP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=3.5u ng=1
.ends RING
