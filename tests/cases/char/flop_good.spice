* flop, written as signoff extract writes a netlist
.subckt other A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
.subckt flop Q CLK D
+ VDD VSS
X0 q1 CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
X1 Q q1 VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u
+ w=0.84u l=0.13u pre_layout=0
Cw0 CLK VSS 6.06e-17
.ends
