* Retention bench case: Q at 0.89 of VDD for a 1 and 0.11 of VDD for a 0, just past the 10 % band
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param q_high=0.89 q_low=0.11
