* DFF: Q takes D at the rising edge of CLK; master open while CLK is low, slave while it is high, sized like sg13g2_dfrbpq_1
.subckt DFF D CLK Q VDD VSS
XMN1 clock_low CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 clock_low CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN2 clock_high clock_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 clock_high clock_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 master clock_low data_down VSS sg13_lv_nmos w=0.42u l=0.13u
XMN4 data_down D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP3 master clock_high data_up VDD sg13_lv_pmos w=0.42u l=0.13u
XMP4 data_up D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN5 master_low master VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5 master_low master VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMN6 master clock_high master_down VSS sg13_lv_nmos w=0.42u l=0.13u
XMN7 master_down master_low VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP6 master clock_low master_up VDD sg13_lv_pmos w=0.42u l=0.13u
XMP7 master_up master_low VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN8 slave clock_high master_low VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8 slave clock_low master_low VDD sg13_lv_pmos w=1.00u l=0.13u
XMN9 slave_low slave VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP9 slave_low slave VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN10 slave clock_low slave_down VSS sg13_lv_nmos w=0.42u l=0.13u
XMN11 slave_down slave_low VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP10 slave clock_high slave_up VDD sg13_lv_pmos w=0.42u l=0.13u
XMP11 slave_up slave_low VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN12 Q slave_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP12 Q slave_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends DFF
