* Retention bench case: 100 pA from VDDAO holding a 1 and 150.5 pA holding a 0
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param ao_one=100p ao_zero=150.5p
