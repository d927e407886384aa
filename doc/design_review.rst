Design review
=============

The plan was read by three reviewers before any cell was drawn, one on ordinary operation, one on
limits, errors and mode changes, and one on the budgets. Their decks ran on the kit's SPICE netlists
and model corners. Seven findings survived and the plan was changed as below. No requirement of the
specification was eased. The last column names the test or run that covers the fix in this
repository, or says that it is not built yet, in which case signoff/pending has a row for it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Energy per cycle counted the kit buffers that drive CLK and D. With D held, sg13g2_dfrbp_1
       and its buffers take 36 to 38 fJ at tt and the buffers alone 10.6 to 12.6 fJ, so a
       flip-flop that takes nothing would still score 0.29 at 0% activity, above the 0.25 limit.
     - high
     - The flops bench runs the same buffers without a flip-flop in the same deck and subtracts
       their energy. The limits stand.
     - Not built yet: flops bench, and the hand check that 2 fF at 100 MHz and 1.2 V comes out
       at 2.9 fJ per cycle.
   * - 2
     - The retention bench powered off through scdoze_hdrsw_1 with one flip-flop as load. The off
       switch leaks as much as the flip-flop, VDD settles at 0.6 to 0.97 V, and the held rows pass
       with a dead balloon latch.
     - high
     - The retention bench cuts VDD with its own ramp to 0 V and requires the slave node below
       120 mV (row retention_slave_lost). Standby power is taken at the flip-flop's own VDDAO
       pin. The slice bench holds the real switches to 120 mV (row slice_supply_off), with an
       NMOS discharge device as the fallback.
     - Not built yet: retention and slice benches.
   * - 3
     - The flow buffers ports unless DONT_BUFFER_PORTS is 1, and the resizer may buffer long
       nets. A kit buffer on SLEEP falls with VDD and turns the switches back on near 0.6 V.
       ISO and DOUT lose their clamps the same way.
     - high
     - DONT_BUFFER_PORTS = 1, set_dont_touch on every always-on net, every scdoze cell in
       DONT_USE_CELLS, and our own check of the final ODB that fails on a kit cell on an
       always-on net or an always-on cell in a gated row.
     - Not built yet: the slice flow and the always-on check with its test (a kit buffer on
       SLEEP must fail); rows slice_isolated and slice_sleep_held.
   * - 4
     - The synchroniser and the counter return from power-off in an arbitrary state. With COMP
       high, three of the four synchroniser states load the counter into the memory within two
       clocks of wake and destroy the restored code.
     - high
     - LOAD is gated by ARM, an always-on input held low from SAVE until the next ramp.
     - Not built yet: slice bench, all four start states by .ic, COMP at 0 and 1, DOUT read
       three clocks after wake (row slice_code_held).
   * - 5
     - The minimum-leakage search chose each DOUT clamp alone, so every bit got scdoze_iso1_1,
       scdoze_iso0_1 left the slice and the routed check failed. Nothing placed scdoze_hdrsw_2 or
       every filler width either.
     - high
     - Clamps also sit between the counter and the incrementer. The search is held to vectors
       that use both clamps and reports the unconstrained optimum beside the chosen one. The
       switch chain uses both drives and the fill uses every width.
     - Not built yet: the search and the slice; signoff's routed check.
   * - 6
     - The slice limit compared deep standby with the slice's own light standby, so better gated
       cells or a better vector made the ratio worse (0.22 at tt, 0.23 at ss, against 0.2).
     - medium
     - Deep standby is compared with the light standby of a kit-only reference slice from the
       same RTL. The slice limit is 0.3, and the retention flip-flop's standby limit is 0.3 of
       the leakage of sg13g2_dfrbp_1.
     - Not built yet: rows slice_deep_standby and retention_standby_power.
   * - 7
     - Reaching codes 0x2AA and 0x155 from reset takes 682 cycles, 23 to 43 min per corner,
       more than the whole sign-off budget.
     - medium
     - The counter is preset with .ic just below each code, and each case runs a few cycles.
       The slice bench has its own line in the CI budget.
     - Not built yet: slice bench. The CI wall time is given in each closing note.

Findings after the review
-------------------------

Findings 8 to 10 were found while the first cell was built. They change the plan's statement
that the dual change-sensing flip-flop has 24 transistors and no floating node. Finding 11 was
found while the always-on row template was built. Findings 12 to 16 come from one fresh review
of the retention flip-flop as first drawn up (a slave clear on VDDAO added to the plan's core and
balloon); the reviewer read only the specification, the plan and its first review, and the
schematic, and ran ngspice decks on the schematic at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - In a 24-transistor reconstruction of the dual change-sensing flip-flop, a sensing node
       (DCS-1 or DCS-2) floats low while CLK is high once D has changed after the edge. With CLK
       held high for 500 us at tt, 25 C, it leaked up to 0.55 V, near the threshold of the slave's
       set device.
     - high
     - Two weak keepers (0.30/0.50 um NMOS), gated by the slave nodes, tie the idle sensing node to
       the clock foot while CLK is high. The cell has 26 transistors. doc/dcsff.md gives the
       reason and the figures.
     - doc/dcsff.md and its runs; the logic check and the toggle bench on the extracted netlist.
   * - 9
     - Hold time and clock-to-Q of the schematic against sg13g2_dfrbp_1 at tt, 5 fF on Q, hold
       taken as the latest D change after the edge that pushes clock-to-Q out by less than 10%.
       scdoze_dcsff_1 needs 64 ps (Q rising) and 96 ps (Q falling), the kit's flip-flop -22 and
       -43 ps, so the excess is well over the specification's 50 ps. The slower clock-to-Q edge is
       236 ps against 192 ps (ratio 1.23, limit 1.3). A data change after the edge discharges the
       armed sensing node through MN2 or MN4 until the slave has fully flipped.
     - high
     - Fixed with the revised core of 31 transistors: each keeper is gated by the inverse of its
       own sensing node on a clock foot of its own, so it no longer drains the armed node during
       the write, and the sizes come from the sizing study (doc/dcsff.md). On the extracted
       layout the hold excess is 22.2 ps at tt and 11.8 ps at ss, and the slower clock-to-Q is
       1.20 and 1.22 times that of sg13g2_dfrbp_1.
     - Rows dcsff_hold and dcsff_clock_to_q of the flops bench, met at tt and ss; figures in
       doc/dcsff.md, "Beside sg13g2_dfrbp_1". The retention flop has the same core, and its rows
       rdcsff_hold and rdcsff_clock_to_q stay open in signoff/pending for the load that its
       balloon wiring puts on the slave.
   * - 10
     - On the extracted netlist the characteriser's CLK-to-Q runs at 0.33 to 1.26 ns of CLK slew
       at tt failed to capture. At the edge the keeper of the armed sensing node (MN11 or MN12,
       0.30/0.50 um) drains it, with the shared node pc behind it, while the slave is still
       flipping, and a slow edge gives the keeper the time. Sweeps of the seven slews of the kit's
       grid and three loads on the extracted netlist, with only the keeper length changed, failed
       with 0.5 um, passed at tt and ss with 1.0 um, and still failed at ss, -40 C, at 1.26 and
       2.5 ns. The schematic with 0.5 um keepers fails at -40 C as well.
     - high
     - Fixed with the revised core: the keeper is gated by the inverse of its own sensing node, so
       it is off while that node is armed and cannot drain it at any clock slew. The two inverters
       added four devices, which the redrawn 28-site layout holds within the area goal.
     - Row dcsff_clock_slew (bench slowclock: every CLK slew of the kit's grid at -40 and 125 C
       at tt and ss, extracted netlist), met in all four runs; no longer in signoff/pending.
   * - 11
     - The plan puts the VDDAO track on a Metal3 routing track. The row template first set it at
       2.88 um, a whole number of 0.48 um pitches in the cell's own coordinates. Rows are 3.78 um,
       and an always-on pair is an upright row with a flipped row above it, so the two tracks of a
       pair lie 7.56 - 2 x 2.88 = 1.80 um apart, 3.75 pitches: at most one of them can be on the
       block's Metal3 grid, and the other costs two routing tracks.
     - low
     - The track is at 2.82 um, so the two tracks of a pair are 1.92 um (four pitches) apart and
       both lie on one grid: ORFS's default grid where the pair's lower row starts at 0.06 um
       modulo 0.48 (row 7, then every eighth row), and any other row with a Metal3 y offset that
       the slice's flow sets from the row. At this height the kit's KLayout DRC deck, run once
       outside the tests with scripts that are not in the repository, found no error in a probe
       always-on cell, a three-row array of it in every flip, or the probe between two
       sg13g2_inv_1.
     - tcl/tests/aorow.test, test aorow-1. The slice's track offset comes with the slice flow,
       which is not built yet.
   * - 12
     - Deep-standby power of scdoze_rdcsff_1 at ss. The core's PMOS have their bodies on VDDAO, so
       with VDD off their junctions are reverse biased by VDDAO. One sg13_lv_pmos draws 200 pA per
       um of width at ss, 125 C (0.034 pA at tt, 25 C), whatever its gate voltage, source and drain
       areas or length. The core's 10.58 um give about 2.1 nA: the cell draws 2.4 nW against 0.3 of
       sg13g2_dfrbp_1's 2634 pW, 790 pW. The limit leaves room for about 2.2 um of gated PMOS in the
       VDDAO well. A slice of ten such flops would miss slice_deep_standby as well (estimate).
     - high
     - Not fixed. The fix is a change of the row plan: the core in a gated row with its n-well on
       VDD, and the balloon, the SAVE and RESTORE stacks and the clear in the always-on row across
       the VSS rail (a double-height cell, or a core cell and a balloon cell). It needs its own
       review before it is built.
     - retention bench, row retention_standby_power at ss, open in signoff/pending.
   * - 13
     - The retention bench can pass held_one with a dead balloon. With RESTORE never raised, a saved
       1 with D held at 1 came back as 1 at both corners: k1, k2 and dcs2 keep 0.17 to 0.26 V of the
       old state through 1 us at VDD = 0 V and steer the slave as VDD returns.
     - high
     - The retention bench holds D at the complement of the saved value from power-off until after
       RESTORE. A planted fault that ties RESTORE off inside the cell should fail the retention
       rows.
     - retention bench; the fault is not built yet (signoff/pending).
   * - 14
     - A RESTORE pulse that ends before VDD passes the clear's trip point (VDD = 0.58 V at tt,
       0.53 V at ss) is lost: the clear still holds the slave, and the slave then comes up at random.
     - medium
     - The wake rule is that RESTORE rises only once VDD is above 90% of VDDAO at every retention
       flop (doc/rdcsff.md). The settling time comes from the slice bench, since switch_wake loads
       only 1 pF.
     - retention bench raises RESTORE after VDD is up; slice bench not built yet.
   * - 15
     - The clear inverter draws crowbar current whenever VDD is neither fully on nor off: 217 pA at
       tt and 810 pA at ss at VDD = 120 mV (the most slice_supply_off allows), and up to 5.5 uA
       while VDD falls.
     - medium
     - Stacked 0.15/0.13 NMOS and a 0.15/0.13 PMOS in the inverter and 0.15 um MN24 and MN25
       (27 pA at tt and 101 pA at ss at 120 mV in the reviewer's run), taken into the schematic
       and the layout.
     - retention bench (the slave still clears); the charge over a slow VDD fall comes with the
       slice bench, not built yet.
   * - 16
     - The clear adds 38 pW of deep-standby power at tt (0.21 of sg13g2_dfrbp_1 against 0.14
       without it), which puts the stretch row retention_standby_power_stretch (0.15) out of reach,
       and about 45 pW of leakage in active mode (1.11 of sg13g2_dfrbp_1 at tt, limit 1.3).
     - low
     - Accepted for now. With finding 15's sizing the retention bench on the extracted netlist
       gives 0.160 at tt, still over the stretch row, which gates nothing.
     - retention bench; flops bench for the active-mode leakage, not built yet.

Cases from a second reading of the plan
---------------------------------------

Cases 22 to 24 were found by reading the plan and the specification, without simulation. Each was
checked against the plan as it stands and against the repository. The plan's own second round
(findings 17 to 21 of the plan's review) comes with the two-row retention flip-flop and the
header's discharge device, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A RESTORE that can pull the slave to one value only passes both retention rows when the
       slave happens to power up at the other value, and a saved value that equals the power-up
       state is "restored" without the balloon. Mismatch samples help only where one of them
       flips the power-up state.
     - high
     - The retention bench writes the opposite value into the slave with a clock edge after VDD
       returns and before RESTORE, for both saved values. signoff runs the same deck for every
       mismatch sample, so the samples do the same. This was in the bench before the case was
       filed (the edge at 330 ns of benches/retention.sp).
     - benches/tests/retention.test, tests restore_no_one and restore_no_one_wake_one (a RESTORE
       that writes only a 0 loses the 1 whichever level the slave wakes at); rows retention_one
       and retention_zero with their mismatch samples.
   * - 23
     - Idle energy and stillness measured at one stored value only. A sensing node that is still
       at D = Q = 0 but moves with every clock at D = Q = 1 passes both rows when the bench holds
       D at 0, and the cell then burns clock energy whenever it stores a 1.
     - high
     - The toggle bench counts crossings with D = Q = 0 and with D = Q = 1 and sums them. The
       flops bench runs the 0% step at both levels, and its e0 ratio is the greater of the two
       ratios, each over the kit's run at the same level; the peak row takes that greater ratio.
     - benches/tests/toggle.test, test level; benches/tests/flops.test, tests e0_by_level and
       limit_peak_at_zero, e0_one_greater and e0_zero_greater; rows dcsff_still,
       dcsff_energy_idle and dcsff_energy_peak.
   * - 24
     - The deep-standby interval was not defined. VDD falls only by its load's leakage, so a long
       wait passes slice_supply_off without a discharge device, while a short sleep leaves VDD
       high; power read during the interval leaves out the charge that VDDAO puts back at wake.
     - high
     - The plan now defines one interval of exactly 1 ms at both corners: VDD below 120 mV from
       100 us after SLEEP rises to the end, and deep-standby power as all of the VDDAO energy from
       SLEEP rising until VDD is back at 90%, recharge included, over 1 ms. Each header gets a
       discharge device sized for a 90% to 10% fall within 200 ns.
     - Not built yet: the slice bench (rows slice_supply_off and slice_deep_standby) and the
       header's discharge device; signoff/pending has rows for both.
   * - 25
     - scdoze_rdcsff_1 kept the first core, whose keepers lost captures on slow CLK edges below
       125 C (five of seven slews at ss, -40 C).
     - high
     - The cell takes the 31-transistor core.
     - Row rdcsff_clock_slew, six temperatures at tt and ss.
