* Static bench case: the schematic cut off in the middle of a device line, with no .ends
.SUBCKT scdoze_dcsff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* DATA INVERTER
XMP0 db D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMN0 db D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* SHARED ARMING SUPPLY, ON WHILE CLK IS LOW
XMP1 pc CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1

* DCS-1, ARMED BY A RISING D
XMP2 a1 qi pc VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
XMP3 dcs1 db a1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
XMN1 dcs1 qi VSS VSS sg13_lv_nm
