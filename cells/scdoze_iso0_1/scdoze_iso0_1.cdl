* scdoze_iso0_1 isolation clamp to 0 on VDDAO, X = A & !ISO
* NAND2(A, !ISO) and an inverter. With ISO at 1 the NMOS on A is in series
* with the off NMOS on isob, so a floating A draws no crowbar current.
* VDD is the row's rail, which the cell passes through and does not use.
.SUBCKT scdoze_iso0_1 A ISO X VDD VDDAO VSS
*.PININFO A:I ISO:I X:O VDD:B VDDAO:B VSS:B

* ISO INVERTER
MP0 isob ISO VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN0 isob ISO VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* NAND2 OF A AND isob, isob NEXT TO VSS
MP1 n A VDDAO VDDAO sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP2 n isob VDDAO VDDAO sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 n A s VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 s isob VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1

* OUTPUT INVERTER
MP3 X n VDDAO VDDAO sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MN3 X n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
