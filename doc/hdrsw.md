# scdoze_hdrsw_1, the PMOS header switch

scdoze_hdrsw_1 connects the always-on supply VDDAO to the switched supply VDD of its row while SLEEP is 0, and cuts it while SLEEP is 1. It is rated for 100 uA of DC load at 5% drop. SLEEP passes through two inverters on VDDAO. The second one drives the header's gate and the output SLEEP_OUT, which is the SLEEP of the next switch in a chain, so that switches turn on one after another and the in-rush current is spread. The cell follows the power cells section of the project's architecture.

## Ports

| Pin | Direction | Layer | Supply | Use |
|---|---|---|---|---|
| SLEEP | input | Metal1 | VDDAO | 1 turns the switch off; must come from always-on logic |
| SLEEP_OUT | output | Metal1 | VDDAO | SLEEP after two inverters, for the next switch; OpenROAD's acknowledge pin |
| VDDAO | power in | Metal3 track at 2.82 um | | source of the header and of both inverters; n-well tie |
| VDD | power out | Metal1 rail, 3.56 to 4.00 um | | drain of the header; the switched rail of the row |
| VSS | ground | Metal1 rail, -0.22 to 0.22 um | | |

With OpenROAD, the cell is `define_power_switch_cell -name scdoze_hdrsw_1 -control SLEEP -acknowledge SLEEP_OUT -power_switchable VDD -power VDDAO -ground VSS`. char/tests/openroad.test runs that command on the committed LEF and typical Liberty.

## Circuit

| Device | Type | W/L (um) | Drain | Gate | Source | Role |
|---|---|---|---|---|---|---|
| MP0 | PMOS | 0.42/0.13 | sb | SLEEP | VDDAO | first inverter |
| MN0 | NMOS | 0.42/0.13 | sb | SLEEP | VSS | first inverter |
| MP1 | PMOS | 1.12/0.13 | SLEEP_OUT | sb | VDDAO | second inverter, drives the header gate and SLEEP_OUT |
| MN1 | NMOS | 0.74/0.13 | SLEEP_OUT | sb | VSS | second inverter |
| MP2 | PMOS | 6.72/0.13, 6 fingers | VDD | SLEEP_OUT | VDDAO | header |

Every PMOS has its body in the always-on n-well, which is tied to VDDAO. With VDD off the header's drain is at 0 V and its body at VDDAO, which is reverse bias.

The header width comes from one ngspice run of a bare sg13g2 PMOS at the slow corner (mos_ss, 125 C, 1.08 V): W = 1 um, L = 0.13 um, gate at 0 V, 54 mV (5% of the supply) from source to drain. It conducts 18.46 uA, which is 2925 ohm um. For 100 uA at 5% the header needs 5.4 um. We took six fingers of 1.12 um, 6.72 um, which gives 435 ohm and, worked out from the bare-PMOS figure, a drop of 43.5 mV, 4.03% of 1.08 V. The switch bench gives 4.007% on the schematic and on the extracted netlist. The test hand_check in benches/tests/switch.test repeats this comparison on every run and fails if the two differ by more than 10%.

## Layout

13 sites, 6.24 by 3.78 um, 23.59 um2, in the always-on row (layout source cells/scdoze_hdrsw_1/scdoze_hdrsw_1.tcl). The n-well tie to VDDAO is on site 1. All PMOS share one diffusion: SLEEP_OUT, MP1, then the six header fingers with VDDAO and VDD columns alternating, then MP0. Each of the header's four VDDAO columns has its own via stack to the Metal3 track, and its three VDD columns run as 0.26 um Metal1 straps straight into the rail. The fingers meet on a poly bar under the diffusion, which SLEEP_OUT reaches through one contact. `signoff extract` gives 4.64 fF of wiring.

## Figures

The bench rows are from `signoff run signoff/scdoze.toml` (bench switch, benches/switch.sp, extracted netlist), the Liberty figures from `make lib`, both on the views committed with this note. Delays are at 18.6 ps input slew and 1 fF load.

| Figure | tt, 25 C, 1.2 V | ss, 125 C, 1.08 V | Limit |
|---|---|---|---|
| drop at 100 uA (switch_drop_1) | 2.42% | 4.01% | at most 5% |
| off current over 100 uA, VDD at 0 V (switch_off_1) | 2.74e-6 | 2.62e-5 | at most 0.001 |
| SLEEP falling to VDD at 90% into 1 pF (switch_wake) | 1.22 ns | 1.87 ns | at most 20 ns |
| peak in-rush current into 1 pF | 1.37 mA | 0.78 mA | none |
| SLEEP to SLEEP_OUT, rising / falling | 75.5 / 94.2 ps | 116.4 / 145.9 ps | |
| SLEEP capacitance | 1.99 fF | 1.94 fF | |
| leakage, SLEEP at 0 | 203 pW | 567 pW | |
| leakage, SLEEP at 1, VDD at 0 V | 401 pW | 3126 pW | |

The off current is the current into VDD held at 0 V by a source. The wake time runs from SLEEP's 50% crossing to VDD at 90% of VDDAO, with VDD starting at 0 V.

## Leakage with SLEEP at 1

The Liberty takes the leakage with SLEEP at 1 with VDD at 0 V, as it is in deep standby, so that it includes the header's off current. signoff's arcs check simulates each leakage state with every supply port at one level, so it holds VDD at vdd, and with no voltage across the header it finds 72.07 pW at tt and 300 pW at ss. That item stays open in signoff/pending with a 'tool:' reason. In its place, the test liberty_sleep_leakage in benches/tests/switch.test checks that the Liberty figure at ss is the bench's off current times VDDAO plus the power of the cell in the same state with VDD at vdd, within 2%: 2.617 nA times 1.08 V is 2.826 nW, and with 300 pW that is 3126 pW, the Liberty's figure. At tt the same sum is 0.329 nW plus 72 pW, 401 pW.

## Planted fault

tests/faults/switch_gate_contact_removed.patch deletes the header's gate contact from the layout source, which leaves the six gate fingers on a net of their own. signoff's faults check applies it to a copy, rebuilds the cell's GDS and expects lvs to fail. In the run above, lvs failed on scdoze_hdrsw_1 and the fault was caught. The gate has one contact on purpose: a second one would keep the fault from being seen.

## Not built yet

scdoze_hdrsw_2 (twice the width) and the switch bench's rows for it, the NMOS discharge device that the architecture holds in reserve if VDD does not fall to 120 mV in the slice, and any measure of a chain of switches, which comes with the slice bench.
