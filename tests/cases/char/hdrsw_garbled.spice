.subckt scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS
X0 sb SLEEP VSS VSS sg13_lv_nmos w=0.42u l=0.13u
SLEEP_OUT sb VDDAO VDDAO
.ends
