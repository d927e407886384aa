* Flops bench case: an instance of a subcircuit that does not exist, so ngspice fails
.subckt scdoze_brokendcsff_1 Q CLK D VDD VSS
X1 n1 CLK VSS VSS no_such_device w=1u l=0.13u
E1 Q VSS D VSS 1
.ends
