* scdoze_hdrsw_1 PMOS header switch, VDDAO in, VDD out, rated 100 uA
* SLEEP at 1 turns the switch off. SLEEP passes through two VDDAO inverters;
* the second drives the header gate and SLEEP_OUT, the SLEEP of the next
* switch in the chain. Every PMOS has its body in the always-on n-well.
.SUBCKT scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
*.PININFO SLEEP:I SLEEP_OUT:O VDD:B VDDAO:B VSS:B

* FIRST SLEEP INVERTER
MP0 sb SLEEP VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN0 sb SLEEP VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* SECOND SLEEP INVERTER, DRIVES THE HEADER GATE AND SLEEP_OUT
MP1 SLEEP_OUT sb VDDAO VDDAO sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN1 SLEEP_OUT sb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* HEADER, SIX FINGERS OF 1.12 UM
MP2 VDD SLEEP_OUT VDDAO VDDAO sg13_lv_pmos m=1 w=6.720u l=130.00n ng=6
.ENDS
