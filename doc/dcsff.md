# scdoze_dcsff_1, the dual change-sensing flip-flop

scdoze_dcsff_1 is a rising-edge D flip-flop with a Q output only. It follows section II.1 of "Low Power Flip-Flop Circuit with a Minimization of Internal Node Transition". A change-sensing node compares D with the stored value, and the clock can move an internal node only after a data change has armed one. The node is split in two. DCS-1 senses a rising D and DCS-2 a falling D, so the node of the other direction stays still.

## What the paper gives and what we reconstructed

The circuit figure of the paper (Fig. 6) is not in the text copy that we have, and neither are Fig. 4 and Fig. 8, which show the change-sensing flip-flop and the two side by side. The text gives the following:
- the sensing node of the change-sensing flip-flop is split into DCS-1 for a rising D and DCS-2 for a falling D (section II.1);
- neither sensing node toggles when D does not change, and the short-circuit glitch of the change-sensing flip-flop's DNCS node is removed (section II.1);
- the flip-flop is static, contention-free and single-phase clocked, without a local clock inverter, which are design conditions (1) to (3) of section I;
- it has 24 transistors (Table 1).

The change-sensing flip-flop it builds on is that of V. L. Le, A. Chang, T. T. Kim, JSSC 2018, as the paper cites it. We do not have that paper either, so we know it only from what section I and section II.1 say about it. Section II.1 also names a DCSFF node DNDCS, which plays the part of the change-sensing flip-flop's DNCS. We could not place it from the text, and our netlist has no node of that name.

The rest is our reconstruction. That covers the topology of the sensing nodes and their shared supply, the slave latch with its conditional pull-ups, the two keepers and every size. The netlist is the schematic of scdoze_dcsff_1, and the transistor count and sizes in this note are read from it.

## Circuit

The cell has 26 transistors, all sg13_lv_nmos and sg13_lv_pmos with the body on VSS and VDD.

- db is !D.
- pc is fed from VDD through one PMOS on CLK, so it is charged only while CLK is low. Both sensing nodes draw from it.
- dcs1 is pulled up from pc through PMOS on qi and db, so it is armed only while CLK is low, D is 1 and Q is 0. It is pulled down by NMOS on qi and on db.
- dcs2 is pulled up from pc through PMOS on qb and D, and pulled down by NMOS on qb and on D.
- The slave latch holds qi (Q) and qb (!Q). On the rising edge the shared foot sr, an NMOS on CLK, pulls qb low through an NMOS on dcs1 (set) or qi low through an NMOS on dcs2 (reset).
- Each latch pull-up is a PMOS on the other latch node in series with a PMOS on its own sensing node in parallel with a PMOS on CLK. The pull-up is therefore cut exactly while its sensing node is armed and CLK is high, which is when the set or reset device pulls the node down.
- Q is driven by an inverter on qb with the Q drive of sg13g2_dfrbp_1.

| Device | Type | W/L (um) | Drain | Gate | Source | Role |
|---|---|---|---|---|---|---|
| MP0 | PMOS | 0.42/0.13 | db | D | VDD | data inverter |
| MN0 | NMOS | 0.42/0.13 | db | D | VSS | data inverter |
| MP1 | PMOS | 0.84/0.13 | pc | CLK | VDD | shared arming supply, on while CLK is low |
| MP2 | PMOS | 0.84/0.13 | a1 | qi | pc | DCS-1 pull-up, Q is 0 |
| MP3 | PMOS | 0.84/0.13 | dcs1 | db | a1 | DCS-1 pull-up, D is 1 |
| MN1 | NMOS | 0.42/0.13 | dcs1 | qi | VSS | DCS-1 pull-down, Q is 1 |
| MN2 | NMOS | 0.42/0.13 | dcs1 | db | VSS | DCS-1 pull-down, D is 0 |
| MN11 | NMOS | 0.30/1.00 | dcs1 | qb | sr | DCS-1 keeper while CLK is high |
| MP4 | PMOS | 0.84/0.13 | a2 | qb | pc | DCS-2 pull-up, Q is 1 |
| MP5 | PMOS | 0.84/0.13 | dcs2 | D | a2 | DCS-2 pull-up, D is 0 |
| MN3 | NMOS | 0.42/0.13 | dcs2 | qb | VSS | DCS-2 pull-down, Q is 0 |
| MN4 | NMOS | 0.42/0.13 | dcs2 | D | VSS | DCS-2 pull-down, D is 1 |
| MN12 | NMOS | 0.30/1.00 | dcs2 | qi | sr | DCS-2 keeper while CLK is high |
| MN5 | NMOS | 0.74/0.13 | sr | CLK | VSS | shared clock foot of set and reset |
| MN6 | NMOS | 0.74/0.13 | qb | dcs1 | sr | set |
| MN7 | NMOS | 0.74/0.13 | qi | dcs2 | sr | reset |
| MN8 | NMOS | 0.42/0.13 | qb | qi | VSS | latch pull-down of qb |
| MP6 | PMOS | 1.00/0.13 | k1 | qi | VDD | latch pull-up of qb |
| MP7 | PMOS | 1.00/0.13 | qb | dcs1 | k1 | cuts the qb pull-up while DCS-1 is armed |
| MP8 | PMOS | 0.42/0.13 | qb | CLK | k1 | keeps the qb pull-up while CLK is low |
| MN9 | NMOS | 0.42/0.13 | qi | qb | VSS | latch pull-down of qi |
| MP9 | PMOS | 1.00/0.13 | k2 | qb | VDD | latch pull-up of qi |
| MP10 | PMOS | 1.00/0.13 | qi | dcs2 | k2 | cuts the qi pull-up while DCS-2 is armed |
| MP11 | PMOS | 0.42/0.13 | qi | CLK | k2 | keeps the qi pull-up while CLK is low |
| MP12 | PMOS | 1.12/0.13 | Q | qb | VDD | output |
| MN10 | NMOS | 0.74/0.13 | Q | qb | VSS | output |

CLK drives four gates (MP1, MN5, MP8 and MP11). With D equal to Q it moves none of the nodes that these devices touch across half the supply. pc stays high, sr stays at VSS through the keeper that is on, and k1 and k2 stay at a rail or within 0.35 V of VSS.

## Why each device is there

- MP0 and MN0 give db, because DCS-1 must be armed by a rising D through a PMOS, which needs !D on its gate.
- MP1 is the only clocked pull-up of the sensing nodes. A sensing node can therefore be armed only while CLK is low, and a single clock phase is enough (design condition (3) of section I). Sharing it between DCS-1 and DCS-2 saves one device and one clock gate.
- MP2 and MP3 in series arm DCS-1 only for Q at 0 and D at 1. MN1 and MN2 in parallel are the complement, so DCS-1 is driven to one rail in every state while CLK is low. MP4, MP5, MN3 and MN4 do the same for DCS-2 with Q at 1 and D at 0. With D equal to Q both sensing nodes are held at 0 by an NMOS whatever CLK does, which is the property that section II.1 asks of the split node.
- MN5 is the only clocked pull-down. It lets the armed sensing node write the latch on the rising edge through MN6 or MN7, and nothing else. Because set and reset share it, sr is one node, which the keepers also use.
- MN8, MN9, MP6 and MP9 form the cross-coupled slave. MP7 and MP10 cut the pull-up of the node that is being pulled down, so set and reset never fight a PMOS (design condition (2) of section I, contention-free).
- MP8 and MP11 keep the latch static while a sensing node is armed and CLK is low. Without them qb (or qi) would float high through the whole low phase after D changes, because MP7 (or MP10) is off.
- MP12 and MN10 match the Q drive of sg13g2_dfrbp_1 (1.12 um PMOS, 0.74 um NMOS), so delays compare at equal drive.
- MN11 and MN12 are the keepers described in the next section.

## Why the cell has 26 transistors

Our first version had the 24 transistors above without MN11 and MN12. In it, once D changes while CLK is high, the idle sensing node of that direction is left without a driver. Take Q at 0 and D rising after the edge. MN1 (qi at 0) and MN2 (db at 0) are off, and MP2 and MP3 are on, so dcs1 is joined to pc, which was charged to VDD in the low phase and now floats. dcs1 first rises by charge sharing with pc and a1, and then drifts with leakage until CLK falls. It drives the set device MN6, whose source sr is at VSS while CLK is high.

MN11 and MN12 tie the idle sensing node to sr. MN11 is gated by qb, so it is on exactly when Q is 0, which is when DCS-1 is the node that a rising D can reach. While CLK is high, sr is at VSS and the keeper holds dcs1 low and drains pc with it. While CLK is low, sr has no path to VSS, so an armed dcs1 only charges sr and stays high. The keepers need no clock gate of their own. They are long (0.30/1.00 um) so that an armed node wins on the rising edge, where the set device pulls qb low and turns the keeper off. Our first keepers were 0.30/0.50 um. On the extracted netlist they lost that race at slow clock edges, which the section on slow clock edges below describes, and the figures in this note are for the 1.00 um keepers.

We ran the case with CLK held high for 500 us and D changed 1 ns after the edge, on the schematic with and without the keepers:

    tclsh benches/probes/dcsff.tcl hold -corner tt -temp 25 -vdd 1.2 -dir build/probes/hold_tt_26
    tclsh benches/probes/dcsff.tcl hold -corner tt -temp 25 -vdd 1.2 -dir build/probes/hold_tt_24 -drop MN11,MN12

and the same at ss, 125 C, 1.08 V. The probe writes its own ngspice deck (probe.sp in each run folder) from the schematic, with ideal CLK and D sources of 0.1 ns edges and 5 fF on Q.

| Corner | Cell | Sensing node, first 10 ns | Sensing node from 1 ns to the end | Latch node, lowest | Q |
|---|---|---|---|---|---|
| tt, 25 C, 1.2 V | 24 transistors | 0.495 V | 0.591 V | 0.687 V | held |
| tt, 25 C, 1.2 V | 26 transistors | 0.154 V | 0.002 V | 1.191 V | held |
| ss, 125 C, 1.08 V | 24 transistors | 0.449 V | 0.531 V | -0.001 V | flips 3.2 us after the D change |
| ss, 125 C, 1.08 V | 26 transistors | 0.143 V | 0.003 V | 1.072 V | held |

The rows are for a rising D (dcs1 and qb), and the sensing node figures are the highest in each interval. A falling D (dcs2 and qi) gave figures within 0.02 V of these for the 26-transistor cell, and at ss the 24-transistor cell lost Q 6.6 us after the D change. With the keepers the charge-sharing step is over within 1 ns. Without them the node keeps the charge-shared level, and leakage raises it further. In every run the next rising edge after the hold wrote the new D.

The keepers cost clock-to-Q, because on the edge the keeper of the armed node drains it until the latch node falls. We ran `tclsh benches/probes/dcsff.tcl delay` on both versions (the same options as above) with D set up half a period before the edge.

| Corner | Edge | 24 transistors | 26 transistors |
|---|---|---|---|
| tt, 25 C, 1.2 V | Q rising | 133.7 ps | 144.5 ps |
| tt, 25 C, 1.2 V | Q falling | 229.8 ps | 267.7 ps |
| ss, 125 C, 1.08 V | Q rising | 196.0 ps | 218.3 ps |
| ss, 125 C, 1.08 V | Q falling | 350.3 ps | 407.5 ps |

These are schematic figures without wiring. Q falling is the slower edge, because it passes qi, then qb through two series PMOS, then the output inverter.

## Node states

The table gives every internal node in steady state for the four cases of CLK and D, with D equal to Q and with D not equal to Q. D not equal to Q with CLK high is reached by changing D after the rising edge. The levels are from

    tclsh benches/probes/dcsff.tcl states -corner tt -temp 25 -vdd 1.2 -hold 100e-6 -dir build/probes/states_tt

which holds each state for 100 us and reads every node 10 ns into the state and at its end.

| Node | CLK 0, D 0, Q 0 | CLK 1, D 0, Q 0 | CLK 0, D 1, Q 1 | CLK 1, D 1, Q 1 | CLK 0, D 1, Q 0 | CLK 1, D 1, Q 0 | CLK 0, D 0, Q 1 | CLK 1, D 0, Q 1 |
|---|---|---|---|---|---|---|---|---|
| db | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 1 |
| pc | 1 | 1f | 1 | 1f | 1 | 0w | 1 | 0w |
| a1 | 1 | 1f | 0w | 0w | 1 | 0w | f | f |
| dcs1 | 0 | 0 | 0 | 0 | 1 | 0k | 0 | 0 |
| a2 | 0w | 0w | 1 | 1f | f | f | 1 | 0w |
| dcs2 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0k |
| sr | 0 | 0 | 0 | 0 | fh | 0 | fh | 0 |
| qb | 1 | 1 | 0 | 0 | 1 | 1 | 0 | 0 |
| qi | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| k1 | 1 | 1 | 0w | 0w | 1 | 1 | 0w | 0w |
| k2 | 0w | 0w | 1 | 1 | 0w | 0w | 1 | 1 |

- 1 and 0 are driven to a rail.
- 1f is left at the high level with no driver. pc reaches 1.29 V just after the rising edge through the gate overlap of MP1 and falls to 1.10 V after 100 us. After an edge that wrote the latch it starts lower (1.01 V), because the armed node took part of its charge. It drives no gate.
- 0w is held low through a PMOS, between 0.06 and 0.35 V. For pc and a1 (or a2) in the columns with D not equal to Q this is the charge that the keeper left, 0.39 V 10 ns into the state and 0.21 V after 100 us.
- 0k is held low by a keeper through sr.
- f floats between two off PMOS. Its level is set by leakage, between 0.47 and 1.16 V at tt. At ss, 125 C, a2 with CLK high, D at 1 and Q at 0 rose from 0.49 V to 0.96 V in 100 us, in the same command with -corner ss -temp 125 -vdd 1.08. These nodes drive no gate.
- fh is sr while a sensing node is armed and CLK is low. It is charged through MN11 (or MN12) and MN6 (or MN7) to between 0.93 and 1.05 V, has no path to VSS, and is discharged by MN5 on the edge.

With D equal to Q, only pc and the node behind it float, and only while CLK is high. With D not equal to Q, a1 or a2 floats as well, and so does sr while CLK is low, in states that end at the next rising edge. Design condition (1) of section I asks for static operation. Our reconstruction meets it for every node that drives a gate, but not for pc, a1, a2 and sr, which drive none.

## Toggle bench

The toggle bench runs the cell for 100 clock cycles at 100 MHz with D held at 0 and then at 1, and counts every crossing of half the supply by every internal net of the netlist. Q is set equal to D by settle cycles that are not counted. D holds the other level for the first two cycles and its own level from the middle of the third low phase, and the count starts a quarter period into the sixth cycle. The count is the sum over all nodes and both runs. `signoff sim signoff/scdoze.toml toggle --schematic` and `signoff sim signoff/scdoze.toml toggle` (the netlist that `signoff extract` writes from the 28-site layout) both give dcsff_transitions = 0 at tt and at ss. The nodes that move most with CLK at tt on the extracted netlist are pc and the node of a1 or a2 behind it (1.18 to 1.27 V), k1 or k2 (0.12 to 0.34 V) and sr (-0.04 to 0.04 V).

For comparison, the same bench on the kit's flip-flop at tt gives 1987 on the kit's SPICE netlist of sg13g2_dfrbp_1 and 1376 on the netlist that `signoff extract` writes from the kit's layout. The runs were

    tclsh benches/toggle.tcl -netlist $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice -cell sg13g2_dfrbp_1 -corner tt -temp 25 -vdd 1.2 -dir build/probes/toggle_dfrbp_tt
    tclsh benches/toggle.tcl -netlist build/extracted/sg13g2_dfrbp_1.spice -cell sg13g2_dfrbp_1 -corner tt -temp 25 -vdd 1.2 -dir build/probes/toggle_dfrbp_ext_tt

In the first, the internal clock nets clkpos and clkneg cross half the supply 200 times each in each run. A hand count gives the same: a net that follows the clock crosses twice in each of the 100 cycles. This is the bench's one comparison with a hand calculation.

## Slow clock edges

The first keepers, 0.30/0.50 um, lost the race on the rising edge when CLK was slow. On the extracted netlist the characteriser's CLK-to-Q runs at tt did not capture at CLK slews of 0.33 to 1.26 ns. On the edge, the keeper of the armed sensing node drains it, and pc behind it, while the set or reset device is still pulling the slave node down, and a slow edge gives the keeper that time. With 1.00 um keepers every slew of the kit's grid captures at tt and at ss as the specification gives them.

The bench benches/slow_clock.sp (row dcsff_clock_slew, our own) clocks seven copies of the cell, one for each CLK slew of the kit's grid from 18.6 ps to 2.51 ns with 1 fF on Q, through a 0, a 1 and a 0, at -40 C and 125 C. `signoff sim signoff/scdoze.toml slowclock --corner ss` on the extracted netlist captured every value at 125 C. At -40 C the cell with a 1.26 ns slew did not capture the first 0, and the one with a 2.51 ns slew did not capture the 1. `signoff sim signoff/scdoze.toml slowclock --corner tt` captured every value at -40 C and at 125 C.

A keeper that turns off while its node is armed would need the inverse of each sensing node, two more devices for each, and the area goal leaves no room for them in this layout. The cold slow corner stays open in signoff/pending, and finding 10 of the project's design review records it.

## Layout and timing views

The layout source cells/scdoze_dcsff_1/scdoze_dcsff_1.tcl calls scdoze::dcsff_core in tcl/dcsff.tcl, which places the 26 devices on 28 sites of the kit's row, 13.44 by 3.78 um, 50.80 um². scdoze_rdcsff_1 places the same core with the same procedure. sg13g2_dfrbp_1 is 52.62 um². `signoff run signoff/scdoze.toml` on this layout passed drc, abutment, lvs, pex, lef, original, logic, liberty and arcs at tt and ss. It gave 15.9 fF of extracted wiring and dcsff_still = 0.

The Liberty files in lib/ were written by char/char.tcl from the extracted netlist (`make lib`). At the first point of each table (18.6 ps input slew and, for delays, 1 fF on Q), against the kit's Liberty of sg13g2_dfrbp_1:

| Figure | scdoze_dcsff_1, tt | sg13g2_dfrbp_1, tt | scdoze_dcsff_1, ss | sg13g2_dfrbp_1, ss |
|---|---|---|---|---|
| CLK to Q rising | 133 ps | 190 ps | 214 ps | 293 ps |
| CLK to Q falling | 277 ps | 172 ps | 448 ps | 270 ps |
| setup, D rising / falling | 406 / 330 ps | 112 / 115 ps | 573 / 480 ps | 188 / 183 ps |
| hold, D rising / falling | 137 / 96 ps | -56 / -32 ps | 226 / 154 ps | -93 / -46 ps |
| minimum CLK pulse, high / low | 162 / 396 ps | 112 / 131 ps | 259 / 554 ps | 176 / 214 ps |
| leakage, mean of states | 487 pW | 567 pW | 2119 pW | 2634 pW |
| CLK capacitance | 5.35 fF | 2.80 fF | 5.25 fF | 2.61 fF |
| D capacitance | 3.63 fF | 1.55 fF | 3.53 fF | 1.46 fF |

The Q falling path, the setup, the hold and the CLK and D capacitances are all well behind the kit's flip-flop. CLK drives four gates of 2.42 um width in all (MP1, MN5, MP8 and MP11) and D four gates of 2.10 um (MP0, MN0, MP5 and MN4). The cause of the hold is a D change after the edge, which discharges the armed sensing node through MN2 or MN4 before the slave has flipped. Review finding 9 records it, and the flops bench with the rows dcsff_clock_to_q and dcsff_hold, which are pending, will judge it. The Verilog model's specify block is generated from the typical Liberty by char/specify.tcl.
