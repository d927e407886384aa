* Switch bench case: an ideal header of 612 ohm on, so 100 uA drops 5.1 % of 1.2 V
.subckt scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
E1 SLEEP_OUT VSS SLEEP VSS 1
S1 VDDAO VDD VDDAO SLEEP_OUT header
.model header sw vt=0.6 vh=0 ron=612 roff=1e12
.ends
