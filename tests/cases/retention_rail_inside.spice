* Retention bench case: Q at 0.91 of VDD for a 1 and 0.09 of VDD for a 0, inside the 10 % band
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param q_high=0.91 q_low=0.09
