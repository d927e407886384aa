# scdoze_iso0_1, the isolation clamp to 0

scdoze_iso0_1 gives X = A & !ISO from the always-on supply VDDAO. While ISO is 1, X is held at 0 whatever A does, and A may float or lose its supply, as it does when the gated logic that drives it is switched off. It is NAND2(A, !ISO) followed by an inverter, the gate after the flip-flop of Fig. 5 in "Design of a CMOS Image Sensor Based on a Low Power Single-Slope ADC", moved onto VDDAO so that it holds with VDD off (the power cells section of the project's architecture).

## Ports

| Pin | Direction | Layer | Supply | Use |
|---|---|---|---|---|
| A | input | Metal1 | from the gated domain | data; Liberty isolation_cell_data_pin |
| ISO | input | Metal1 | VDDAO | 1 clamps X to 0; must come from always-on logic; Liberty isolation_cell_enable_pin |
| X | output | Metal1 | VDDAO | A & !ISO |
| VDDAO | power | Metal3 track at 2.82 um | | supply of every device; n-well tie |
| VDD | rail | Metal1 rail, 3.56 to 4.00 um | | the row's switched rail, which passes through the cell unused |
| VSS | ground | Metal1 rail, -0.22 to 0.22 um | | |

The Liberty marks the cell is_isolation_cell and has pg_pin groups for VDDAO and VSS only.

## Circuit

| Device | Type | W/L (um) | Drain | Gate | Source | Role |
|---|---|---|---|---|---|---|
| MP0 | PMOS | 0.42/0.13 | isob | ISO | VDDAO | ISO inverter |
| MN0 | NMOS | 0.42/0.13 | isob | ISO | VSS | ISO inverter |
| MP1 | PMOS | 0.64/0.13 | n | A | VDDAO | NAND2 |
| MP2 | PMOS | 0.64/0.13 | n | isob | VDDAO | NAND2 |
| MN1 | NMOS | 0.64/0.13 | n | A | s | NAND2, on A |
| MN2 | NMOS | 0.64/0.13 | s | isob | VSS | NAND2, on isob, next to VSS |
| MP3 | PMOS | 1.12/0.13 | X | n | VDDAO | output |
| MN3 | NMOS | 0.74/0.13 | X | n | VSS | output |

With ISO at 1, isob is 0: MP2 holds n at VDDAO and MN2 is off. Whatever A does, MN1 is in series with the off MN2, so there is no path from VDDAO to VSS through A's devices, and a floating A at mid-rail draws only the leakage of MN2. MP1 on A lies in parallel with the on MP2 and only helps hold n. X is held at 0 by MN3.

## Layout

8 sites, 3.84 by 3.78 um, 14.52 um2, in the always-on row (layout source cells/scdoze_iso0_1/scdoze_iso0_1.tcl). sg13g2_and2_1, the kit's gate of the same function without a separate supply, is 5 sites, 9.07 um2; the clamp needs a site for the n-well tie, the ISO inverter, and the clearance that the tie asks of the PMOS diffusion. The four PMOS share one diffusion right of the tie; the NMOS row has one break. Both PMOS source columns reach the Metal3 track through their own via stack. At the right side, the X drain carries 0.045 um more diffusion so that its pSD reaches the side as a kit neighbour's does (pSD.b). `signoff extract` gives 3.84 fF of wiring.

## Figures

The bench rows are from `signoff run signoff/scdoze.toml` (bench isolation, benches/isolation.sp, extracted netlist), the Liberty figures from `make lib`, both on the views committed with this note. The bench holds ISO at VDDAO and VDD at 0 V and takes an operating point with A at 0, at VDDAO/2 and at VDDAO, each on its own copy of the cell with its own VDDAO source. Delays are at 18.6 ps input slew and 1 fF load.

| Figure | tt, 25 C, 1.2 V | ss, 125 C, 1.08 V | Limit |
|---|---|---|---|
| X with A at 0, VDDAO/2, VDDAO (isolation_clamp_0) | 54 nV at each | 654 nV at each | within 10% of VSS |
| VDDAO current with A at 0 / VDDAO/2 / VDDAO | 104 / 101 / 105 pA | 623 / 655 / 683 pA | |
| current with A at VDDAO/2 over A at 0 (isolation_float_0) | 0.97 | 1.05 | at most 2 |
| A to X, rising / falling | 60.8 / 60.4 ps | 96.3 / 92.7 ps | |
| ISO to X, rising / falling | 109.2 / 92.1 ps | 173.9 / 144.5 ps | |
| A / ISO capacitance | 2.36 / 2.33 fF | 2.30 / 2.27 fF | |
| leakage, mean of the four input states | 143 pW | 698 pW | |

sg13g2_and2_1 leaks 138 pW at tt and 635 pW at ss in the kit's Liberty.

## Not built yet

scdoze_iso1_1, the clamp to 1, and its rows isolation_clamp_1 and isolation_float_1.
