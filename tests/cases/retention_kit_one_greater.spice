* Retention bench case: a kit flop drawing 700 pA holding a 1 and 300 pA holding a 0, a mean of 500 pA
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param kit_one=700p kit_zero=300p
