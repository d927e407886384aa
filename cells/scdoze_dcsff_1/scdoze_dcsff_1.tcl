scdoze::cell scdoze_dcsff_1 28
scdoze::dcsff_core
scdoze::ports {Q CLK D}
