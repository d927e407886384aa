* Switch bench case: an ideal header of 30k ohm on, closed 1 ns after SLEEP falls, so VDD on 1 pF
* reaches 90 % about 70 ns after SLEEP, after the end of the bench's 60 ns run
.subckt scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
E1 early VSS SLEEP VSS 1
T1 early VSS late VSS z0=1k td=1n
R1 late VSS 1k
E2 SLEEP_OUT VSS late VSS 1
S1 VDDAO VDD VDDAO SLEEP_OUT header
.model header sw vt=0.6 vh=0 ron=30k roff=1e12
.ends
