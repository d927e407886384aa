* Retention bench case: a kit flop drawing 300 pA holding a 1 and 700 pA holding a 0, a mean of 500 pA
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param kit_one=300p kit_zero=700p
