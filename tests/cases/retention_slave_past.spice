* Retention bench case: qi of the cell holding a 1 stays at 121 mV while VDD is off
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param qi_one=0.121
