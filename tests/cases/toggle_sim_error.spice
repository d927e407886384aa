* Toggle bench case: an instance of a subcircuit that does not exist, so ngspice fails
.subckt scdoze_broken_1 Q CLK D VDD VSS
X1 n1 CLK VSS VSS no_such_device w=1u l=0.13u
R1 D Q 1k
.ends
