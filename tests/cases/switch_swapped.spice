* Switch bench case: an ideal header that is on while SLEEP is high, the wrong way round
.subckt scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
E1 SLEEP_OUT VSS SLEEP VSS 1
S1 VDDAO VDD SLEEP_OUT VSS header
.model header sw vt=0.6 vh=0 ron=588 roff=1e12
.ends
