* Static bench case: the schematic of scdoze_dcsff_1 without MN12, so dcs2 is not held and dcs1 is
.SUBCKT scdoze_dcsff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* DATA INVERTER
XMP0 db D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
XMN0 db D VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1

* SHARED ARMING SUPPLY, ON WHILE CLK IS LOW
XMP1 pc CLK VDD VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1

* DCS-1, ARMED BY A RISING D
XMP2 a1 qi pc VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMP3 dcs1 db a1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN1 dcs1 qi VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMN2 dcs1 db VSS VSS sg13_lv_nmos m=1 w=220.00n l=500.00n ng=1
XMP13 dcs1b dcs1 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
XMN14 dcs1b dcs1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
XMN11 dcs1 dcs1b sr1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* DCS-2, ARMED BY A FALLING D
XMP4 a2 qb pc VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XMP5 dcs2 D a2 VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
XMN3 dcs2 qb VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
XMN4 dcs2 D VSS VSS sg13_lv_nmos m=1 w=220.00n l=1.000u ng=1
XMP14 dcs2b dcs2 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
XMN15 dcs2b dcs2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* SLAVE SET AND RESET, EACH WITH ITS OWN CLOCK FOOT
XMN5 sr1 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN6 qb dcs1 sr1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
XMN13 sr2 CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
XMN7 qi dcs2 sr2 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1

* SLAVE LATCH, PULL-UPS OPENED BY THEIR OWN DCS NODE WHILE CLK IS HIGH
XMN8 qb qi VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
XMP6 k1 qi VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMP7 qb dcs1 k1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMP8 qb CLK k1 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
XMN9 qi qb VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
XMP9 k2 qb VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
XMP10 qi dcs2 k2 VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
XMP11 qi CLK k2 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1

* OUTPUT
XMP12 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN10 Q qb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

