* Switch bench case: an ideal header with 60 nA drawn from VDD to VSS, so the off current flows out of VDD
.subckt scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
E1 SLEEP_OUT VSS SLEEP VSS 1
S1 VDDAO VDD VDDAO SLEEP_OUT header
.model header sw vt=0.6 vh=0 ron=100 roff=1e12
I1 VDD VSS 60n
.ends
