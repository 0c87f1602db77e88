* DLATCH: transmission-gate D latch, open while GATE is high, sized like sg13g2_dlhq_1
.subckt DLATCH D GATE Q VDD VSS
XMN1 gate_low GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 gate_low GATE VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN2 store GATE D VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 store gate_low D VDD sg13_lv_pmos w=1.00u l=0.13u
XMN3 store_low store VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 store_low store VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN4 feedback store_low VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP4 feedback store_low VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN5 store gate_low feedback VSS sg13_lv_nmos w=0.42u l=0.13u
XMP5 store GATE feedback VDD sg13_lv_pmos w=0.42u l=0.13u
XMN6 Q store_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 Q store_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends DLATCH
