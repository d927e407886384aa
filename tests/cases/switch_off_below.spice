* Switch bench case: an ideal header of 12.245meg off, so 1.2 V across it draws 98 nA
.subckt scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
E1 SLEEP_OUT VSS SLEEP VSS 1
S1 VDDAO VDD VDDAO SLEEP_OUT header
.model header sw vt=0.6 vh=0 ron=100 roff=12.245meg
.ends
