* scdoze_rdcsff_1 with a device line that lost its name
.subckt scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
XMP12 Q qb VDD VDDAO sg13_lv_pmos w=1.12u l=0.13u
b SAVE s1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
