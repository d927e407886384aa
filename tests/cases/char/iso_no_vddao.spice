* scdoze_iso0_1 with VDDAO missing from its ports
.subckt scdoze_iso0_1 A ISO X VDD VSS
X0 isob ISO VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
