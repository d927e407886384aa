.subckt flop Q CLK CLK VDD VSS
X0 q1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
