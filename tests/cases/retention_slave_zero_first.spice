* Retention bench case: qb of the cell holding a 1 at 50 mV and qi of the cell holding a 0 at 121 mV
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param qb_one=0.05 qi_zero=0.121
