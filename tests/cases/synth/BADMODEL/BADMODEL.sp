* BADMODEL: an inverter whose NMOS names a model outside the project's two
.subckt BADMODEL A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1
.ends BADMODEL
