* scdoze_dcsff_1 as first drawn, 26 transistors: dual change-sensing D flip-flop, rising edge, Q only
.SUBCKT scdoze_dcsff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* DATA INVERTER
MP0 db D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN0 db D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* SHARED ARMING SUPPLY, ON WHILE CLK IS LOW
MP1 pc CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1

* DCS-1, ARMED BY A RISING D
MP2 a1 qi pc VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 dcs1 db a1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 dcs1 qi VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 dcs1 db VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN11 dcs1 qb sr VSS sg13_lv_nmos m=1 w=300.00n l=1.000u ng=1

* DCS-2, ARMED BY A FALLING D
MP4 a2 qb pc VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP5 dcs2 D a2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN3 dcs2 qb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN4 dcs2 D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN12 dcs2 qi sr VSS sg13_lv_nmos m=1 w=300.00n l=1.000u ng=1

* SLAVE SET AND RESET, SHARED CLOCK FOOT
MN5 sr CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 qb dcs1 sr VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 qi dcs2 sr VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* SLAVE LATCH, PULL-UPS OPENED BY THEIR OWN DCS NODE WHILE CLK IS HIGH
MN8 qb qi VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 k1 qi VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP7 qb dcs1 k1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP8 qb CLK k1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN9 qi qb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 k2 qb VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP10 qi dcs2 k2 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP11 qi CLK k2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1

* OUTPUT
MP12 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN10 Q qb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
