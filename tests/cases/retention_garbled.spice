* Retention bench case: the schematic cut off in the middle of the first balloon line, with no .ends
.SUBCKT scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
*.PININFO CLK:I D:I RESTORE:I SAVE:I Q:O VDD:B VDDAO:B VSS:B

* DATA INVERTER
XMP0 db D VDD VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMN0 db D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* SHARED ARMING SUPPLY, ON WHILE CLK IS LOW
XMP1 pc CLK VDD VDDAO sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1

* DCS-1, ARMED BY A RISING D
XMP2 a1 qi pc VDDAO sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
XMP3 dcs1 db a1 VDDAO sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
XMN1 dcs1 qi VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN2 dcs1 db VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN11 dcs1 qb sr VSS sg13_lv_nmos m=1 w=300.00n l=1.000u ng=1

* DCS-2, ARMED BY A FALLING D
XMP4 a2 qb pc VDDAO sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
XMP5 dcs2 D a2 VDDAO sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
XMN3 dcs2 qb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN4 dcs2 D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMN12 dcs2 qi sr VSS sg13_lv_nmos m=1 w=300.00n l=1.000u ng=1

* SLAVE SET AND RESET, SHARED CLOCK FOOT
XMN5 sr CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN6 qb dcs1 sr VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMN7 qi dcs2 sr VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* SLAVE LATCH, PULL-UPS OPENED BY THEIR OWN DCS NODE WHILE CLK IS HIGH
XMN8 qb qi VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMP6 k1 qi VDD VDDAO sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
XMP7 qb dcs1 k1 VDDAO sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
XMP8 qb CLK k1 VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMN9 qi qb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
XMP9 k2 qb VDD VDDAO sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
XMP10 qi dcs2 k2 VDDAO sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
XMP11 qi CLK k2 VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1

* OUTPUT
XMP12 Q qb VDD VDDAO sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN10 Q qb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* BALLOON LATCH ON VDDAO, b HOLDS Q AND bb HOLDS !Q
XMP13 b bb VDDAO VDDAO sg13_lv_pm
