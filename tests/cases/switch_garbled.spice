* Switch bench case: the schematic cut off in the middle of the header line, with no .ends
.SUBCKT scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
*.PININFO SLEEP:I SLEEP_OUT:O VDD:B VDDAO:B VSS:B

* FIRST SLEEP INVERTER
XMP0 sb SLEEP VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
XMN0 sb SLEEP VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* SECOND SLEEP INVERTER, DRIVES THE HEADER GATE AND SLEEP_OUT
XMP1 SLEEP_OUT sb VDDAO VDDAO sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
XMN1 SLEEP_OUT sb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* HEADER, SIX FINGERS OF 1.12 UM
XMP2 VDD SLEEP_OUT VDDAO VDDAO sg13_lv_pm
