* Toggle bench case: elements but no subcircuit
R1 CLK n1 1k
C1 n1 0 1f
