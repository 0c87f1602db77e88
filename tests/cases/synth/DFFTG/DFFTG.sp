* DFFTG: rising-edge D flip-flop with a transmission-gate master input and clocked-inverter keepers, sized like sg13g2_dfrbpq_1
.subckt DFFTG D CLK Q VDD VSS
XN1 clock_low CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 clock_low CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 clock_high clock_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 clock_high clock_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 D clock_low master VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 D clock_high master VDD sg13_lv_pmos w=0.42u l=0.13u
XN4 master_low master VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP4 master_low master VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XN5 keep_n master_low VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN6 master clock_high keep_n VSS sg13_lv_nmos w=0.42u l=0.13u
XP5 keep_p master_low VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP6 master clock_low keep_p VDD sg13_lv_pmos w=0.42u l=0.13u
XN7 master_low clock_high slave VSS sg13_lv_nmos w=0.74u l=0.13u
XP7 master_low clock_low slave VDD sg13_lv_pmos w=1.00u l=0.13u
XN8 slave_low slave VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP8 slave_low slave VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN9 hold_n slave_low VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN10 slave clock_low hold_n VSS sg13_lv_nmos w=0.42u l=0.13u
XP9 hold_p slave_low VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP10 slave clock_high hold_p VDD sg13_lv_pmos w=0.42u l=0.13u
XN11 out_low slave_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP11 out_low slave_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN12 Q out_low VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP12 Q out_low VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends DFFTG
