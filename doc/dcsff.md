# scdoze_dcsff_1, the dual change-sensing flip-flop

scdoze_dcsff_1 is a rising-edge D flip-flop with a Q output only. It follows section II.1 of "Low Power Flip-Flop Circuit with a Minimization of Internal Node Transition". A change-sensing node compares D with the stored value, and the clock can move an internal node only after a data change has armed one. The node is split in two. DCS-1 senses a rising D and DCS-2 a falling D, so the node of the other direction stays still.

## What the paper gives and what we reconstructed

The circuit figure of the paper (Fig. 6) is not in the text copy that we have, and neither are Fig. 4 and Fig. 8, which show the change-sensing flip-flop and the two side by side. The text gives the following:
- the sensing node of the change-sensing flip-flop is split into DCS-1 for a rising D and DCS-2 for a falling D (section II.1);
- neither sensing node toggles when D does not change, and the short-circuit glitch of the change-sensing flip-flop's DNCS node is removed (section II.1);
- the flip-flop is static, contention-free and single-phase clocked, without a local clock inverter, which are design conditions (1) to (3) of section I;
- it has 24 transistors (Table 1).

The change-sensing flip-flop it builds on is that of V. L. Le, A. Chang, T. T. Kim, JSSC 2018, as the paper cites it. We do not have that paper either, so we know it only from what section I and section II.1 say about it. Section II.1 also names a DCSFF node DNDCS, which plays the part of the change-sensing flip-flop's DNCS. We could not place it from the text, and our netlist has no node of that name.

The rest is our reconstruction. That covers the topology of the sensing nodes and their shared supply, the slave latch with its conditional pull-ups, the keepers and every size. The netlist is the schematic of scdoze_dcsff_1, and the transistor count and sizes in this note are read from it.

## Circuit

The cell has 31 transistors, all sg13_lv_nmos and sg13_lv_pmos with the body on VSS and VDD.

- db is !D.
- pc is fed from VDD through one PMOS on CLK, so it is charged only while CLK is low. Both sensing nodes draw from it.
- dcs1 is pulled up from pc through PMOS on qi and db, so it is armed only while CLK is low, D is 1 and Q is 0. It is pulled down by NMOS on qi and on db.
- dcs2 is pulled up from pc through PMOS on qb and D, and pulled down by NMOS on qb and on D.
- The slave latch holds qi (Q) and qb (!Q). On the rising edge the set device, an NMOS on dcs1 over its own clock foot sr1, pulls qb low, or the reset device, an NMOS on dcs2 over the clock foot sr2, pulls qi low.
- Each latch pull-up is a PMOS on the other latch node in series with a PMOS on its own sensing node in parallel with a PMOS on CLK. The pull-up is therefore cut exactly while its sensing node is armed and CLK is high, which is when the set or reset device pulls the node down.
- A small inverter makes the inverse of each sensing node (dcs1b, dcs2b). It gates that node's keeper, an NMOS from the sensing node to its clock foot, so the keeper holds an idle node low while CLK is high and is off while the node is armed.
- Q is driven by an inverter on qb with the Q drive of sg13g2_dfrbp_1.

| Device | Type | W/L (um) | Drain | Gate | Source | Role |
|---|---|---|---|---|---|---|
| MP0 | PMOS | 0.30/0.13 | db | D | VDD | data inverter |
| MN0 | NMOS | 0.60/0.13 | db | D | VSS | data inverter |
| MP1 | PMOS | 0.85/0.13 | pc | CLK | VDD | shared arming supply, on while CLK is low |
| MP2 | PMOS | 1.12/0.13 | a1 | qi | pc | DCS-1 pull-up, Q is 0 |
| MP3 | PMOS | 1.12/0.13 | dcs1 | db | a1 | DCS-1 pull-up, D is 1 |
| MN1 | NMOS | 0.30/0.13 | dcs1 | qi | VSS | DCS-1 pull-down, Q is 1 |
| MN2 | NMOS | 0.22/0.50 | dcs1 | db | VSS | DCS-1 pull-down, D is 0 |
| MP13 | PMOS | 0.15/0.13 | dcs1b | dcs1 | VDD | inverse of DCS-1 |
| MN14 | NMOS | 0.15/0.13 | dcs1b | dcs1 | VSS | inverse of DCS-1 |
| MN11 | NMOS | 0.15/0.13 | dcs1 | dcs1b | sr1 | DCS-1 keeper while CLK is high |
| MP4 | PMOS | 0.50/0.13 | a2 | qb | pc | DCS-2 pull-up, Q is 1 |
| MP5 | PMOS | 0.90/0.13 | dcs2 | D | a2 | DCS-2 pull-up, D is 0 |
| MN3 | NMOS | 0.30/0.13 | dcs2 | qb | VSS | DCS-2 pull-down, Q is 0 |
| MN4 | NMOS | 0.22/1.00 | dcs2 | D | VSS | DCS-2 pull-down, D is 1 |
| MP14 | PMOS | 0.15/0.13 | dcs2b | dcs2 | VDD | inverse of DCS-2 |
| MN15 | NMOS | 0.15/0.13 | dcs2b | dcs2 | VSS | inverse of DCS-2 |
| MN12 | NMOS | 0.15/0.13 | dcs2 | dcs2b | sr2 | DCS-2 keeper while CLK is high |
| MN5 | NMOS | 0.42/0.13 | sr1 | CLK | VSS | clock foot of the set |
| MN6 | NMOS | 0.80/0.13 | qb | dcs1 | sr1 | set |
| MN13 | NMOS | 0.60/0.13 | sr2 | CLK | VSS | clock foot of the reset |
| MN7 | NMOS | 0.90/0.13 | qi | dcs2 | sr2 | reset |
| MN8 | NMOS | 0.15/0.13 | qb | qi | VSS | latch pull-down of qb |
| MP6 | PMOS | 1.12/0.13 | k1 | qi | VDD | latch pull-up of qb |
| MP7 | PMOS | 1.12/0.13 | qb | dcs1 | k1 | cuts the qb pull-up while DCS-1 is armed |
| MP8 | PMOS | 0.15/0.13 | qb | CLK | k1 | keeps the qb pull-up while CLK is low |
| MN9 | NMOS | 0.15/0.13 | qi | qb | VSS | latch pull-down of qi |
| MP9 | PMOS | 0.45/0.13 | k2 | qb | VDD | latch pull-up of qi |
| MP10 | PMOS | 0.60/0.13 | qi | dcs2 | k2 | cuts the qi pull-up while DCS-2 is armed |
| MP11 | PMOS | 0.15/0.13 | qi | CLK | k2 | keeps the qi pull-up while CLK is low |
| MP12 | PMOS | 1.12/0.13 | Q | qb | VDD | output |
| MN10 | NMOS | 0.74/0.13 | Q | qb | VSS | output |

CLK drives five gates (MP1, MN5, MN13, MP8 and MP11) of 2.17 um width in all. With D equal to Q it moves none of the nodes that these devices touch across half the supply.

## Why each device is there

- MP0 and MN0 give db, because DCS-1 must be armed by a rising D through a PMOS, which needs !D on its gate. The inverter's NMOS is the wider one, so db falls fast when D rises and DCS-1 arms early.
- MP1 is the only clocked pull-up of the sensing nodes. A sensing node can therefore be armed only while CLK is low, and a single clock phase is enough (design condition (3) of section I). Sharing it between DCS-1 and DCS-2 saves one device and one clock gate.
- MP2 and MP3 in series arm DCS-1 only for Q at 0 and D at 1. MN1 and MN2 in parallel are the complement, so DCS-1 is driven to one rail in every state while CLK is low. MP4, MP5, MN3 and MN4 do the same for DCS-2 with Q at 1 and D at 0. With D equal to Q both sensing nodes are held at 0 by an NMOS whatever CLK does, which is the property that section II.1 asks of the split node.
- MN2 and MN4 are long on purpose. A D that returns after the edge discharges the armed node through one of them, and until the slave has flipped that ends the write. Their length sets the hold time, and MN4, whose gate is D itself, is the longer because MN2 already waits for the data inverter.
- MN5 and MN13 are the only clocked pull-downs. Each lets its armed sensing node write the latch on the rising edge through MN6 or MN7, and nothing else. They are separate so that each keeper has a foot that no other sensing node reaches (see the next section).
- MN8, MN9, MP6 and MP9 form the cross-coupled slave. MP7 and MP10 cut the pull-up of the node that is being pulled down, so set and reset never fight a PMOS (design condition (2) of section I, contention-free). MN8 and MN9 are small, because they only hold a node that the other side has already pulled away.
- MP8 and MP11 keep the latch static while a sensing node is armed and CLK is low. Without them qb (or qi) would float high through the whole low phase after D changes, because MP7 (or MP10) is off. They only carry leakage and are the narrowest device.
- MP12 and MN10 match the Q drive of sg13g2_dfrbp_1 (1.12 um PMOS, 0.74 um NMOS), so delays compare at equal drive.
- MN11, MN12 and the two inverters are the keepers of the next section.

## Keepers

A sensing node is left without a driver once D changes while CLK is high. Take Q at 0 and D rising after the edge. MN1 (qi at 0) and MN2 (db at 0) are off, and MP2 and MP3 are on, so dcs1 is joined to pc, which was charged to VDD in the low phase and now floats. dcs1 rises by charge sharing and then drifts with leakage, and it drives the set device, whose foot is at VSS while CLK is high. The paper's 24 transistors leave this node floating (our review finding 8).

Our first cell (26 transistors, benches/probes/dcsff_26.cdl) tied the idle node to a shared clock foot through a long keeper gated by the slave node. That keeper was on at every capture, drained the armed node during the write, and loaded qi and qb with two 0.30/1.00 um gates. It cost clock-to-Q and setup (finding 9), and at slow clock edges at -40 C it won the race and the new D was lost (finding 10).

The keepers are now gated by the inverse of their own sensing node. An idle node is low, its inverse is high, and the keeper holds it to its foot, which MN5 or MN13 pulls to VSS while CLK is high. An armed node is high and its keeper is off, so nothing drains it on the edge, at any clock slew. While CLK is low the foot has no path to VSS, so the keeper cannot fight the arming either. Each sensing node has its own foot, because with a shared foot the keeper of the idle node and the NMOS that holds that node low would give the armed node a path to VSS through the other keeper. The keepers and inverters are 0.15/0.13 um, the least the kit draws.

The hold probe holds CLK high for 200 us and changes D 1 ns after the edge, on the schematic with and without MN11 and MN12:

    tclsh benches/probes/dcsff.tcl hold -corner ss -temp 125 -vdd 1.08 -hold 200e-6 -dir build/probes/hold_ss_31
    tclsh benches/probes/dcsff.tcl hold -corner ss -temp 125 -vdd 1.08 -hold 200e-6 -dir build/probes/hold_ss_29 -drop MN11,MN12

| Cell | Direction | Sensing node, first 10 ns | from 1 ns to the end | Q |
|---|---|---|---|---|
| 31 transistors | rising D (dcs1) | 0.132 V | 0.002 V | held |
| 31 transistors | falling D (dcs2) | 0.067 V | 0.001 V | held |
| without MN11 and MN12 | rising D (dcs1) | 0.411 V | 0.536 V | flips after 10.7 us |
| without MN11 and MN12 | falling D (dcs2) | 0.291 V | 0.491 V | flips after 37.4 us |

These are ss, 125 C, 1.08 V, and the latch node stayed above 1.06 V in the runs with the keepers.

## Sizing study

The first cell missed four rows of the specification by a wide margin, so the core was sized on its schematic before it was drawn again. The study writes each point as a schematic netlist and adds the wiring of the first 28-site layout as capacitors to VSS (every extracted capacitor of a net summed, scaled per point, and for CLK a separate figure where the redraw was to shorten it). It then runs the flops bench's timing and 0% energy on all points beside the extracted sg13g2_dfrbp_1:

    tclsh benches/probes/sizing.tcl

The table gives the run of that command on the final schematic, at tt and then ss. CLK capacitance is the idle energy over VDD squared; for the kit's flop it includes its two internal clock inverters. Clock-to-Q is the slower edge, setup and hold the greater D edge, all at the pins with sg13g2_buf_1 drivers and 5 fF on Q.

| Point | Wiring | CLK (fF) | C-Q (ps) | Setup (ps) | Hold (ps) | Idle (fJ) | cq | dq | hold excess (ps) | e0 |
|---|---|---|---|---|---|---|---|---|---|---|
| first cell, 26 transistors | 1.0 | 6.41 | 344 | 434 | 148 | 9.23 | 1.90 | 2.27 | 165 | 0.342 |
| 0.15/1.0 keepers, 0.15 um MP8 and MP11 | 0.8, CLK 1.0 fF | 3.94 | 298 | 316 | 123 | 5.67 | 1.65 | 1.79 | 140 | 0.210 |
| as above, 0.30/1.0 MN2 and MN4 | 0.8, CLK 1.0 fF | 3.93 | 307 | 360 | 31 | 5.66 | 1.70 | 1.95 | 47 | 0.210 |
| 31 transistors at the first cell's sizes | 0.8, CLK 1.0 fF | 4.39 | 291 | 246 | 116 | 6.32 | 1.61 | 1.57 | 132 | 0.234 |
| 31 transistors, first pick | 0.6, CLK 0.8 fF | 3.92 | 254 | 221 | 11 | 5.64 | 1.41 | 1.39 | 27 | 0.209 |
| 31 transistors, chosen | 0.6, CLK 0.8 fF | 4.23 | 226 | 222 | 14 | 6.08 | 1.25 | 1.31 | 30 | 0.225 |
| chosen | 0.8, CLK 1.0 fF | 4.45 | 243 | 241 | 20 | 6.40 | 1.34 | 1.41 | 36 | 0.237 |
| chosen | 1.0 | 6.24 | 262 | 259 | 29 | 8.98 | 1.45 | 1.52 | 45 | 0.333 |
| sg13g2_dfrbp_1, extracted | | 18.79 | 181 | 162 | -16 | 27.06 | | | | |
| first cell, 26 transistors, ss | 1.0 | 6.28 | 553 | 633 | 244 | 7.33 | 1.90 | 2.09 | 258 | 0.338 |
| 31 transistors, chosen, ss | 0.6, CLK 0.8 fF | 4.11 | 365 | 348 | 14 | 4.79 | 1.25 | 1.26 | 29 | 0.220 |
| chosen, ss | 0.8, CLK 1.0 fF | 4.31 | 392 | 377 | 23 | 5.03 | 1.35 | 1.36 | 38 | 0.232 |
| sg13g2_dfrbp_1, extracted, ss | | 18.66 | 291 | 275 | -15 | 21.77 | | | | |

The command prints the other points at ss as well. What the study showed:
- Smaller keepers and minimum MP8 and MP11 take the idle ratio under 0.25, but the keepers gated by the slave nodes still fight every capture, which keeps setup and clock-to-Q long.
- Longer data pull-downs trade hold for setup. The aperture stays, because the write is slow.
- Gating each keeper by the inverse of its own node removes the fight. With the first cell's other sizes, setup falls by 70 ps.
- The reset edge (Q falling) is the slower one throughout. It passes qi, then qb through two series PMOS, then the output inverter. The chosen point widens the reset foot and the reset device and lightens qb (MP4, MP9, MN3) at the cost of some setup and hold.
- The chosen sizes meet every row at both corners only with the wiring cut to about 0.6 of the first layout's and CLK to 0.8 fF. At 0.8 clock-to-Q is over its 1.3 limit. The redraw therefore puts the five CLK gates side by side and keeps qb and qi short.

Earlier trial points were run with a scratch script outside the repository while the topology was chosen; only the points above are kept in the probe.

## Layout

The cell is 28 sites wide (13.44 by 3.78 um, 50.80 um2), in one gated row, with its layout source in tcl/dcsff.tcl. From the left:

| Columns | Devices |
|---|---|
| S | data inverter and both sensing stacks, with the long data pull-downs MN2 and MN4 under the short PMOS of the same gate |
| L | the half that drives qb (MN8, MN6, MP6, MP7, MP8, clock foot MN5), with the dcs1 inverter at its left end |
| K | the dcs1 keeper MN11 under the arming pull-up MP1 |
| R | the half that drives qi (MN7, MN9, MP9, MP10, MP11, clock foot MN13) and the output inverter |
| E | the dcs2 keeper MN12 and the dcs2 inverter |

The five clocked gates (MN5 and MP8 in one column, MP1, MN13 and MP11 in one column) lie within 2.1 um, so CLK is one short Metal1 run on which its pin lies. The pins D, CLK and Q are on Metal1. No Metal2 lies over either rail (`make rails`), so a power grid can drop vias anywhere on them. Inside the cell, Metal2 carries dcs2 from S to R and E above the P contacts, pc from S to MP1 just below it, the two clock feet sr1 and sr2 on the N contacts, qb over K, dcs1 over the gate contact of MN11, and the drops between the Metal1 tracks.

The keeper of dcs2 found no room in K, so its foot sr2 runs 2.1 um over R on Metal2. The narrow devices (0.15 um) have their contacts on diffusion widened to 0.30 um, and where one shares a column with a wider device the generator now keeps that widened contact (tcl/tests/device.test, tests device-10 and device-11).

The table compares the wiring of each net with that of the first layout, as the sizing study counts it: every extracted capacitor of the net, coupling counted in full into both of its nets. The figures are read from build/extracted/scdoze_dcsff_1.spice after `make extract`.

| Net | First layout (fF) | Now (fF) | Ratio |
|---|---|---|---|
| CLK | 2.72 | 1.34 | 0.49 |
| qb | 5.00 | 3.74 | 0.75 |
| qi | 4.83 | 3.93 | 0.81 |
| dcs1 | 2.03 | 3.39 | 1.67 |
| dcs2 | 2.99 | 4.29 | 1.44 |
| db | 1.36 | 1.39 | 1.02 |
| pc | 0.78 | 2.06 | 2.64 |
| sr1, sr2 | 1.27 (one shared foot) | 0.63, 0.61 | |
| dcs1b, dcs2b | | 1.97, 0.64 | |

Only CLK and the clock feet came near the 0.6 that the study asked for, yet the drawn cell meets every row of the flops bench (next section), with clock-to-Q at 1.20 where the study's chosen point at 0.6 gave 1.25. The study lumped each net's wiring into one capacitor to VSS. We have not traced which part of that model made it pessimistic. The largest couplings in the drawn cell are qb to qi (1.33 fF, t5 and t6 run side by side through S and L), dcs2 to pc (1.29 fF, the two Metal2 tracks) and dcs1 to qi (0.98 fF). A later redraw that parts qb from qi is the first place to look for more speed.

## Beside sg13g2_dfrbp_1

The flops bench measures scdoze_dcsff_1 and sg13g2_dfrbp_1 on their extracted netlists, each driven by sg13g2_buf_1 on CLK and D, with 5 fF on Q, over 200 cycles at 100 MHz. The figures below come from `signoff sim signoff/scdoze.toml flops --corner tt` and `--corner ss` on the layout in tcl/dcsff.tcl, run on 2026-12-20 before its merge.

| Row | Limit | tt | ss |
|---|---|---|---|
| dcsff_energy_idle, e0 ratio | 0.25 | 0.203 | 0.202 |
| dcsff_energy_full, e100 ratio | 1.0 | 0.798 | 0.798 |
| dcsff_energy_peak | 1.0 | 0.798 | 0.798 |
| dcsff_clock_to_q, slower edge | 1.3 | 1.199 | 1.216 |
| dcsff_data_to_q, setup plus clock-to-Q | 1.5 | 1.373 | 1.336 |
| dcsff_hold, excess over the kit | 50 ps | 22.2 ps | 11.8 ps |
| dcsff_leakage, mean over the states | 1.0 | 0.547 | 0.670 |

| Figure | scdoze_dcsff_1 tt | sg13g2_dfrbp_1 tt | scdoze_dcsff_1 ss | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|
| energy per cycle at 0% (fJ) | 5.48 | 27.06 | 4.38 | 21.77 |
| energy per cycle at 100% (fJ) | 52.08 | 65.26 | 42.00 | 52.65 |
| clock-to-Q, slower edge (ps) | 216.6 | 180.7 | 353.8 | 291.0 |
| setup (ps) | 253.5 | 161.8 | 402.8 | 275.5 |
| hold (ps) | 5.8 | -16.4 | -2.8 | -14.6 |
| mean leakage (pW) | 289.0 | 527.8 | 1862.5 | 2780 |

The stretch rows (e0 under 0.10, e100 under 0.75, clock-to-Q under 1.0) are not met. The energy at 0% is mostly the CLK pin, 3.84 fF at tt in lib/scdoze_tt_1p20V_25C.lib against the kit's 2.80 fF, but the kit's flop also charges its two internal clock inverters on every edge.

A capture leaves pc and the sensing stack that it used partly discharged, and MP1 recharges them at the next falling CLK edge. That edge draws 3.58 fJ from VDD at tt where an idle falling edge draws 1.93 fJ, and each rising edge gives 1.91 fJ back (an ngspice run of the extracted netlist with signoff's input waveforms, outside the repository). Our Liberty puts the recharge in the capture's energy and gives the CLK pin about 0 fJ per idle cycle, which the flops bench's energy at 0% activity confirms (test hand_liberty_idle in benches/tests/flops.test). signoff's energy item for CLK at D = Q = 0 toggles CLK right after a capture at tt and counts the recharge there, so it stays open in signoff/pending.

`make plot` draws the energy per cycle against data activity for the three flops at each corner into build/flops/energy_tt.png and build/flops/energy_ss.png.

## Node states

With D equal to Q no node moves. The probe walks through the eight states of CLK, D and Q on the schematic and reads every net 10 ns into each state and at its end (`tclsh benches/probes/dcsff.tcl states -corner tt -temp 25 -vdd 1.2 -dir build/probes/states_tt`). The sensing nodes and their feet, at the end of each state:

| CLK D Q | dcs1 | dcs2 | dcs1b | dcs2b | sr1 | sr2 |
|---|---|---|---|---|---|---|
| 0 0 0 | 0.000 | 0.000 | 1.200 | 1.200 | 0.000 | 0.000 |
| 1 0 0 | 0.000 | 0.000 | 1.200 | 1.200 | 0.000 | 0.000 |
| 1 1 0 | -0.001 | 0.000 | 1.199 | 1.200 | 0.000 | 0.000 |
| 0 1 0 | 1.198 | 0.000 | -0.026 | 1.200 | 1.051 | 0.000 |
| 1 1 1 | 0.000 | 0.000 | 1.179 | 1.200 | 0.000 | 0.000 |
| 1 0 1 | 0.000 | 0.000 | 1.200 | 1.200 | 0.000 | 0.000 |
| 0 0 1 | 0.000 | 1.199 | 1.200 | -0.023 | 0.000 | 1.044 |
| 0 1 1 | 0.001 | -0.002 | 1.201 | 1.203 | 0.001 | 0.008 |

A node is armed only with CLK low and D unlike Q. Its foot then floats up through the set or reset device, which is off at its source, and falls again at the edge. The toggle bench counts no crossing of any internal net at 0% activity with D = Q = 0 and with D = Q = 1 on the extracted netlist (dcsff_still, 0 at tt and ss, `signoff sim signoff/scdoze.toml toggle`).
