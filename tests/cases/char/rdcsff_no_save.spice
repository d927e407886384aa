* scdoze_rdcsff_1 with SAVE missing from its ports
.subckt scdoze_rdcsff_1 Q CLK D RESTORE VDD VDDAO VSS
XMN19 qi RESTORE r1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP12 Q qb VDD VDDAO sg13_lv_pmos w=1.12u l=0.13u
.ends
