* Retention bench case: qb of the cell holding a 0 stays at 119 mV while VDD is off
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param qb_zero=0.119
