* supplies only, as for a tap cell
.subckt TAPCASE VDD VSS
.ends TAPCASE
