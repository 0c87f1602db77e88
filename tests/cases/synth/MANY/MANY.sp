* MANY: an inverter whose NMOS is split into more fingers than can hold a contact
.subckt MANY A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1e9
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends MANY
