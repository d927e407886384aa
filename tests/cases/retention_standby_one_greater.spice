* Retention bench case: 150.5 pA from VDDAO holding a 1 and 100 pA holding a 0
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param ao_one=150.5p ao_zero=100p
