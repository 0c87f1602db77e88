* TILAT whose devices name a model that no library holds
.subckt TILAT D1 D2 D3 CLK1 CLKN1 CLK2 CLKN2 CLK3 CLKN3 Q1 Q2 Q3 VDD VSS
* copy 1: inverter 1, guard-gate 2 (nQ2, nQ3 to Q1), transmission gate 1
XMPI1 nQ1 Q1 VDD VDD nomodel w=0.54u l=0.13u ng=1
XMNI1 nQ1 Q1 VSS VSS nomodel w=0.54u l=0.13u ng=1
XMPG2A p2 nQ2 VDD VDD nomodel w=0.30u l=0.13u ng=1
XMPG2B Q1 nQ3 p2 VDD nomodel w=0.30u l=0.13u ng=1
XMNG2B Q1 nQ3 n2 VSS nomodel w=0.30u l=0.13u ng=1
XMNG2A n2 nQ2 VSS VSS nomodel w=0.30u l=0.13u ng=1
XMNT1 Q1 CLK1 D1 VSS nomodel w=0.54u l=0.13u ng=1
XMPT1 Q1 CLKN1 D1 VDD nomodel w=1.38u l=0.13u ng=1
* copy 2: inverter 2, guard-gate 3 (nQ1, nQ3 to Q2), transmission gate 2
XMPI2 nQ2 Q2 VDD VDD nomodel w=0.54u l=0.13u ng=1
XMNI2 nQ2 Q2 VSS VSS nomodel w=0.54u l=0.13u ng=1
XMPG3A p3 nQ1 VDD VDD nomodel w=0.30u l=0.13u ng=1
XMPG3B Q2 nQ3 p3 VDD nomodel w=0.30u l=0.13u ng=1
XMNG3B Q2 nQ3 n3 VSS nomodel w=0.30u l=0.13u ng=1
XMNG3A n3 nQ1 VSS VSS nomodel w=0.30u l=0.13u ng=1
XMNT2 Q2 CLK2 D2 VSS nomodel w=0.54u l=0.13u ng=1
XMPT2 Q2 CLKN2 D2 VDD nomodel w=1.38u l=0.13u ng=1
* copy 3: inverter 3, guard-gate 1 (nQ1, nQ2 to Q3), transmission gate 3
XMPI3 nQ3 Q3 VDD VDD nomodel w=0.54u l=0.13u ng=1
XMNI3 nQ3 Q3 VSS VSS nomodel w=0.54u l=0.13u ng=1
XMPG1A p1 nQ1 VDD VDD nomodel w=0.30u l=0.13u ng=1
XMPG1B Q3 nQ2 p1 VDD nomodel w=0.30u l=0.13u ng=1
XMNG1B Q3 nQ2 n1 VSS nomodel w=0.30u l=0.13u ng=1
XMNG1A n1 nQ1 VSS VSS nomodel w=0.30u l=0.13u ng=1
XMNT3 Q3 CLK3 D3 VSS nomodel w=0.54u l=0.13u ng=1
XMPT3 Q3 CLKN3 D3 VDD nomodel w=1.38u l=0.13u ng=1
.ends TILAT
