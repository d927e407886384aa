* scdoze_rdcsff_1 dual change-sensing D flip-flop with a balloon retention latch, rising edge, Q only
* The core is that of scdoze_dcsff_1 on VDD, with every PMOS body in the always-on n-well on VDDAO.
* SAVE copies the slave into the balloon while CLK is low; RESTORE writes it back while CLK is low
* and VDD is up. The balloon, the SAVE and RESTORE stacks and the slave clear are the only devices
* on VDDAO.
.SUBCKT scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
*.PININFO CLK:I D:I RESTORE:I SAVE:I Q:O VDD:B VDDAO:B VSS:B

* DATA INVERTER
MP0 db D VDD VDDAO sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN0 db D VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1

* SHARED ARMING SUPPLY, ON WHILE CLK IS LOW
MP1 pc CLK VDD VDDAO sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1

* DCS-1, ARMED BY A RISING D
MP2 a1 qi pc VDDAO sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 dcs1 db a1 VDDAO sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 dcs1 qi VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 dcs1 db VSS VSS sg13_lv_nmos m=1 w=220.00n l=500.00n ng=1
MP13 dcs1b dcs1 VDD VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN14 dcs1b dcs1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN11 dcs1 dcs1b sr1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* DCS-2, ARMED BY A FALLING D
MP4 a2 qb pc VDDAO sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP5 dcs2 D a2 VDDAO sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN3 dcs2 qb VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 dcs2 D VSS VSS sg13_lv_nmos m=1 w=220.00n l=1.000u ng=1
MP14 dcs2b dcs2 VDD VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN15 dcs2b dcs2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN12 dcs2 dcs2b sr2 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* SLAVE SET AND RESET, EACH WITH ITS OWN CLOCK FOOT
MN5 sr1 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 qb dcs1 sr1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN13 sr2 CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN7 qi dcs2 sr2 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1

* SLAVE LATCH, PULL-UPS OPENED BY THEIR OWN DCS NODE WHILE CLK IS HIGH
MN8 qb qi VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP6 k1 qi VDD VDDAO sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 qb dcs1 k1 VDDAO sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 qb CLK k1 VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN9 qi qb VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP9 k2 qb VDD VDDAO sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP10 qi dcs2 k2 VDDAO sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP11 qi CLK k2 VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1

* OUTPUT
MP12 Q qb VDD VDDAO sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN10 Q qb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* BALLOON LATCH ON VDDAO, b HOLDS Q AND bb HOLDS !Q
MP15 b bb VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN16 b bb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP16 bb b VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN17 bb b VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* SAVE, b LOW WHEN Q IS 0 (qb HIGH) AND bb LOW WHEN Q IS 1 (qi HIGH)
MN18 b SAVE s1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN19 s1 qb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN20 bb SAVE s2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN21 s2 qi VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* RESTORE, qi LOW WHEN THE BALLOON HOLDS 0 (bb HIGH) AND qb LOW WHEN IT HOLDS 1 (b HIGH)
MN22 qi RESTORE r1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN23 r1 bb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN24 qb RESTORE r2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN25 r2 b VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1

* SLAVE CLEAR ON VDDAO: WHILE VDD IS OFF, off IS HIGH AND BOTH SLAVE NODES ARE HELD AT VSS.
* Minimum widths and a stacked pull-down keep the inverter's crowbar current small while VDD is
* neither on nor off (review finding 15).
MP17 off VDD VDDAO VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN26 off VDD c1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN27 c1 VDD VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN28 qi off VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN29 qb off VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
.ENDS
