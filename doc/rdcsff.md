# scdoze_rdcsff_1, the retention flip-flop

scdoze_rdcsff_1 is the 31-transistor core of scdoze_dcsff_1 with a balloon latch on the always-on supply VDDAO. It keeps its stored value through deep standby, while VDD is switched off. SAVE copies the slave into the balloon while CLK is low. RESTORE writes the balloon back into the slave while CLK is low and VDD is up. It sits in the always-on row kind, so every PMOS, the core's too, has its body in the n-well on VDDAO. The cell follows the sections on the dual change-sensing flip-flop and on the modes of the project's architecture. doc/dcsff.md describes the core.

## Ports

| Pin | Direction | Supply | Use |
|---|---|---|---|
| CLK | input | VDD | rising-edge clock, stopped low in standby |
| D | input | VDD | data |
| SAVE | input | VDDAO | 1 copies the slave into the balloon; only while CLK is low and VDD is up |
| RESTORE | input | VDDAO | 1 writes the balloon into the slave; only while CLK is low and VDD is above 90% of VDDAO |
| Q | output | VDD | stored value |
| VDD | power | Metal1 rail | the core's supply, switched off in deep standby |
| VDDAO | power | Metal3 track | the balloon, the SAVE and RESTORE stacks and the slave clear; the n-well |
| VSS | ground | Metal1 rail | |

SAVE and RESTORE must come from always-on logic, never from the gated domain.

## Circuit

The core is the 31 transistors of scdoze_dcsff_1 with the same names and sizes, their sources on VDD and the PMOS bodies on VDDAO. Its keepers are gated by the inverse of their own sensing node, each on a clock foot of its own, so no keeper is on while its node is armed. The cell adds 17 devices:

| Device | Type | W/L (um) | Drain | Gate | Source | Role |
|---|---|---|---|---|---|---|
| MP15 | PMOS | 0.42/0.13 | b | bb | VDDAO | balloon, b holds Q |
| MN16 | NMOS | 0.42/0.13 | b | bb | VSS | balloon |
| MP16 | PMOS | 0.42/0.13 | bb | b | VDDAO | balloon, bb holds !Q |
| MN17 | NMOS | 0.42/0.13 | bb | b | VSS | balloon |
| MN18 | NMOS | 0.74/0.13 | b | SAVE | s1 | SAVE: b low when Q is 0 |
| MN19 | NMOS | 0.74/0.13 | s1 | qb | VSS | SAVE |
| MN20 | NMOS | 0.74/0.13 | bb | SAVE | s2 | SAVE: bb low when Q is 1 |
| MN21 | NMOS | 0.74/0.13 | s2 | qi | VSS | SAVE |
| MN22 | NMOS | 0.74/0.13 | qi | RESTORE | r1 | RESTORE: qi low when the balloon holds 0 |
| MN23 | NMOS | 0.74/0.13 | r1 | bb | VSS | RESTORE |
| MN24 | NMOS | 0.74/0.13 | qb | RESTORE | r2 | RESTORE: qb low when the balloon holds 1 |
| MN25 | NMOS | 0.74/0.13 | r2 | b | VSS | RESTORE |
| MP17 | PMOS | 0.15/0.13 | off | VDD | VDDAO | slave clear: off is high while VDD is off |
| MN26 | NMOS | 0.15/0.13 | off | VDD | c1 | slave clear, stacked pull-down |
| MN27 | NMOS | 0.15/0.13 | c1 | VDD | VSS | slave clear, stacked pull-down |
| MN28 | NMOS | 0.15/0.13 | qi | off | VSS | holds qi at VSS while VDD is off |
| MN29 | NMOS | 0.15/0.13 | qb | off | VSS | holds qb at VSS while VDD is off |

Both writes are pull-downs through two NMOS in series, one on the enable and one on the data, with the enable next to the node that is written. The balloon's PMOS are the weaker side, so a SAVE flips it. The slave's pull-ups while CLK is low (1.12 um in series with 1.27 um for qb, 0.45 um in series with 0.75 um for qi) are weaker than a RESTORE stack of two 0.74 um NMOS.

The slave clear is not in the plan. Without it, the slave nodes decay only through the subthreshold current of the core's PMOS: in a schematic run at tt, qi was still at 0.12 V 49 us after VDD went to 0 V, and the slave came back with its old value without any RESTORE. A retention test would then pass with a dead balloon (the concern of the plan's review, finding 2). With the clear, both slave nodes are below 1 mV from the end of a 10 ns ramp of VDD to 0 V. In the reviewer's run of these sizes the clear inverter tripped at VDD = 0.61 V at tt and 0.55 V at ss.

## Modes

- Entry into deep standby: stop CLK low, pulse SAVE, then cut VDD. SAVE needs VDD up, because the SAVE stacks read qi and qb.
- Deep standby: b and bb hold the value on VDDAO. qi, qb and every core node are at VSS, held by the clear or discharged with VDD.
- Wake: bring VDD back and wait until it is above 90% of VDDAO at every retention flop, then pulse RESTORE with CLK low, then restart CLK. A RESTORE that ends before VDD passes the clear's trip point is lost, because the clear still holds the slave (the project's design review, finding 14). The settling time of VDD in a slice comes from the slice bench, which is not built yet.

## Layout

49 sites, 23.52 by 3.78 um, 88.91 um2, against the specification's goal of at most 90.5 um2 (layout source cells/scdoze_rdcsff_1/scdoze_rdcsff_1.tcl). The core fills sites 0 to 27, drawn by the same procedure as scdoze_dcsff_1 (scdoze::dcsff_core in tcl/dcsff.tcl). The balloon, the SAVE and RESTORE stacks and the slave clear sit on the 21 sites to its right, with one n-well tie to VDDAO on site 29 and via stacks to the VDDAO track on the balloon's shared PMOS source and on MP17.

The keeper and inverter of dcs2 at the core's right end leave no Metal1 or Metal2 track free through them, so the slave nodes leave the core another way:
- qb continues from the top of the MP12 gate on a poly track at 3.47 um, under the VDD rail, between the end of the dcs2 inverter's gate and the VDD tap of a gated cell flipped above. Right of the core a contact takes it to pt, which runs over the balloon to the MN24 and MN29 drains, and a poly branch comes down beside the core to 1.95 um and runs into MN19.
- qi drops on Metal2 from its t5 track beside MN14 to a Metal2 track over the VSS rail, which runs to the balloon's side and rises to MN21, MN22 and MN28. This 14.7 um wire is the cell's only shape of Metal2 or above over a rail (`make rails`), so a block's power grid must not put Metal2 over that rail.

`signoff extract` gives 31.0 fF of wiring. qi carries 7.0 fF and qb 7.7 fF of it, against 3.9 and 3.7 fF in scdoze_dcsff_1 (every extracted capacitor of the net, read from build/extracted after `make extract`).

## Figures

The retention rows are from `signoff sim signoff/scdoze.toml retention` (bench retention, benches/retention.sp, extracted netlist, tt and ss and 30 mismatch samples at tt), the toggle count from `signoff sim signoff/scdoze.toml toggle`, and the Liberty figures from `make lib`, all on the views committed with this note. Delays are at 18.6 ps input slew and 1 fF load. These figures and those of the flops bench below are taken at the two corners of the table only. The slow-clock row alone spans -40 to 125 C at both corners, and holds there (section Slow clock edges).

| Figure | tt, 25 C, 1.2 V | ss, 125 C, 1.08 V | Limit |
|---|---|---|---|
| held_one, held_zero (retention_one, retention_zero) | 1, 1 | 1, 1 | at least 1 |
| held_one, held_zero over 30 mismatch samples at tt | 30 of 30 each | | every sample |
| slave node, highest while VDD is off (retention_slave_lost) | 0.0018 mV | 0.011 mV | at most 120 mV |
| deep-standby VDDAO power | 82.4 pW | 2180 pW | |
| the same over sg13g2_dfrbp_1's leakage (retention_standby_power) | 0.160 | 0.830 | at most 0.3 |
| internal crossings over 100 cycles, D equal to Q (rdcsff_still) | 0 | 0 | 0 |
| CLK to Q, rising / falling | 149 / 264 ps | 246 / 431 ps | |
| setup, D rising / falling | 262 / 274 ps | 406 / 429 ps | |
| hold, D rising / falling | 20 / 83 ps | 29 / 124 ps | |
| minimum CLK pulse, high / low | 239 / 253 ps | 386 / 392 ps | |
| leakage, both supplies on, mean of 16 states | 554 pW | 2319 pW | |
| CLK / D / SAVE / RESTORE capacitance | 3.84 / 5.42 / 2.46 / 2.03 fF | 3.68 / 5.15 / 2.39 / 1.94 fF | |

The 30 mismatch samples gave a standby ratio of 0.152 to 0.201 at tt. The bench takes sg13g2_dfrbp_1's leakage as the mean of its two stored values with CLK low, on its extracted netlist: 515 pW at tt and 2627 pW at ss.

The retention bench's longest time step is 0.1 ns. At 0.5 ns the balloon of some mismatch samples flipped within one step as VDD returned, which no finer step showed. At a tenth of 0.1 ns the bench's 32 runs of the rows (tt, ss and the 30 samples at tt, on the extraction committed with this note, their decks rerun outside the repository on 2026-12-21) gave the same verdicts and standby ratios, and the slave's low point moved by at most 0.0001 mV. The test step_tenfold in benches/tests/retention.test reruns sample 11 so.

The flops bench (`signoff sim signoff/scdoze.toml flops --corner tt` and `--corner ss`, extracted netlists, run on 2026-12-21) measures the cell beside sg13g2_dfrbp_1. Its slave nodes carry the SAVE and RESTORE stacks, the clear and the wiring to the balloon, so it is slower than scdoze_dcsff_1 (297 ps clock-to-Q at tt against 217 ps).

| Row | Limit | tt | ss |
|---|---|---|---|
| rdcsff_energy_idle | 0.35 | 0.204 | 0.202 |
| rdcsff_energy_peak | 1.2 | 0.925 | 0.926 |
| rdcsff_clock_to_q | 1.4 | 1.644 | 1.674 |
| rdcsff_data_to_q | 1.6 | 1.659 | 1.617 |
| rdcsff_hold | 50 ps | 101.5 ps | 143.9 ps |
| rdcsff_leakage | 1.3 | 0.764 | 0.832 |

The three timing rows are not met and stay open in signoff/pending.

## Slow clock edges

The slowclock bench stores a 1 and then captures a 0, a 1 and a 0 with SAVE and RESTORE low, on straight CLK ramps of the seven slews of the kit's grid with 1 fF on Q (row rdcsff_clock_slew). The cell captures at every slew at tt and at ss, at -40, 0, 25, 60, 85 and 125 C (`signoff sim signoff/scdoze.toml slowclock --corner tt --at temp=-40,0,25,60,85,125` and the same at ss, extracted netlist, run on 2026-12-21). No keeper is on while its own sensing node is armed, so none can drain that node while a slow edge rises.

## Deep-standby power at ss

The specification's row fails at ss. In the always-on row every PMOS of the core has its body on VDDAO, and with VDD off their junctions are reverse biased by VDDAO. In ngspice one sg13_lv_pmos draws about 0.2 nA per um of width at ss, 125 C, whatever its gate and its source and drain areas, and only 0.03 pA at tt, 25 C. The core has 9.80 um of PMOS. The test hand_check in benches/tests/retention.test holds the bench's figure at ss to the balloon alone (a second ngspice run) plus that width times the current of one 1 um PMOS, within 20%; the hand sum is the higher, because the floating core nodes sit at 0.1 to 0.2 V and see less reverse bias. The fix, the core in a gated row with its n-well on VDD and the balloon across the VSS rail in an always-on row, is a change of the row plan (the project's design review, finding 12) and is not built.

## Planted faults

- tests/faults/retention_node_cut.patch removes the contact and wire that join the balloon's node b to the gates of MP16 and MN17 in the layout source. signoff's faults check expects lvs to fail.
- tests/faults/save_restore_swapped.patch puts MN18 and MN20 on RESTORE and MN22 and MN24 on SAVE in both the schematic and the layout source, so lvs still passes. signoff's faults check expects logic to fail: a SAVE pulse then changes Q, which the Verilog model does not allow.

signoff's logic check pulses RESTORE only straight after a SAVE, so it never sees RESTORE bring back a value that differs from Q. A fault that breaks only the restore is left to the retention bench, whose edge after wake writes the other value before RESTORE.

## Not built yet

The minimum SAVE and RESTORE pulse widths (figures of the characterisation in the plan), internal energy of SAVE and RESTORE pulses (it depends on whether the balloon already holds Q, which a Liberty when cannot name), and the planted fault restore_tied_off of review finding 13.
