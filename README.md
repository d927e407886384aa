# scdoze

scdoze is a small standard-cell library for the IHP SG13G2 process. It lets the column slice of a single-slope ADC read-out hold its 10-bit code while the slice's logic supply is switched off. The plan has change-sensing flip-flops (plain, with reset, and with a balloon retention latch on an always-on supply), header switches, isolation clamps and always-on buffers and fillers. Four cells are built so far: scdoze_dcsff_1, a rising-edge D flip-flop in the kit's rows; scdoze_rdcsff_1, the same flip-flop with a balloon retention latch on the always-on supply VDDAO; scdoze_hdrsw_1, a PMOS header switch from VDDAO to the switched VDD; and scdoze_iso0_1, an isolation clamp to 0 on VDDAO. The last three sit in always-on rows, whose n-well is tied to VDDAO through a Metal3 VDDAO track in every cell. Every cell is drawn by our own Tcl, characterised by our own ngspice runs and judged by `signoff`. doc/ has a note on each cell.

## Tools

| Tool | Use |
|---|---|
| `signoff` | sign-off of the library: DRC, LVS, extraction, Liberty and Verilog against ngspice, the specification's rows |
| Magic | layout from the cell sources, LEF |
| netgen | LVS, through `signoff` |
| ngspice | characterisation and benches |
| KLayout | the kit's DRC deck, through `signoff`, and our rail check |
| OpenROAD | a test that the header's views define a power switch (`define_power_switch_cell`) |
| Tcl 8.6 with tcllib and tcltest | our layout procedures, characteriser, benches and unit tests |
| gnuplot | the flops bench's plot of energy against data activity (Debian package `gnuplot-nox`) |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to /opt/pdk) |

Tcl and tcllib come from Debian's `tcl` and `tcllib` packages. Debian has no package named tcltest, so the nearest served one is used: tcltest ships in `libtcl8.6`, which `tcl` pulls in. gnuplot comes from `gnuplot-nox`. `.ci/run` installs these with apt-get where they are missing. The other tools must already be on PATH, and `.ci/run` stops with the name of any that is not.

ngspice runs on the IHP models need `PDK=ihp-sg13g2`. The Makefile sets it, because on some machines `PDK` defaults to another kit.

## Building and testing

    make          # layout, extraction, Liberty and Verilog specify blocks of every cell, the flops energy plot
    make test     # the above, our unit tests, then signoff run signoff/scdoze.toml

`make` stops at the first failure. `JOBS` sets the number of ngspice workers of the characteriser and the flops bench (default: the number of cores).

`make rails` runs our rail check, checks/rails.py in KLayout, on every built GDS. It fails on any drawing or pin shape of Metal2 to TopMetal2 whose area overlaps a band 0.22 um either side of a row edge, and names the cell, layer and box. `make unit` runs the same check on each cell of `CELLS` through checks/tests.

`make test` prints signoff/pending before the sign-off run. That file lists, one row each, what is not met or not built yet. signoff ends with a verdict line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

`make views` copies the built LEF, Liberty and Verilog models into lef/, lib/ and cells/, which are committed. The sign-off run compares the committed views with the ones just built.

## Characterisation

char/char.tcl reads the netlist that `signoff extract` writes for each cell and runs ngspice at every corner of signoff/scdoze.toml, in a pool of `JOBS` workers with one run folder and one ngspice thread each. It writes build/lib/scdoze_tt_1p20V_25C.lib and build/lib/scdoze_ss_1p08V_125C.lib in the kit's units, thresholds and index grids. The cells are meant for -40 to 125 C, with VDD and VDDAO from 1.08 to 1.2 V. The Liberty files are taken at tt, 1.2 V, 25 C and at ss, 1.08 V, 125 C. char/specify.tcl then puts a specify block, taken from the typical Liberty, into each cell's Verilog model.

The figures are defined as follows.

- Inputs are driven by a straight ramp, whose 20-80% time is the table's slew. signoff's arcs check drives the same ramp (`[models] waveform`).
- Delays run from the clock's 50% crossing to the output's, and output slews from 20% to 80% of the swing.
- Setup and hold are the least separation of D and the clock at which the flop still stores with at most 10% more clock-to-Q delay than far from the edge. Each is the greater of two races: one in which Q switches, and one in which Q must stand and may move by at most 10% of the swing. They are found by bisection with 10 steps.
- Minimum pulse width is the shortest high or low clock pulse after which the flop stores with at most 10% more delay, by the same bisection.
- Input capacitance is the charge that the pin's driver gives over one edge, less its standing current, over the swing, in every state of the other input and the stored value.
- Leakage is the DC power from every source at each clock, D and stored value, at gmin 1e-15. The transient that reaches each state gives the operating point its starting node voltages. The cell's figure is the mean of the states.
- Internal energy of the clock-to-Q arc is what the supply gives over the edge, less CV2 of the load on the rising output. Input pins have their energy where no output moves.

The isolation clamp and the header switch are combinational, and char/cells.tcl gives each output its Liberty function. Their figures differ from the flop's as follows.

- Each arc is taken with the other inputs at the one state that lets the input through (ISO at 0 for A to X, A at 1 for ISO to X), and its delays run from the input's 50% crossing to the output's.
- Capacitance is taken in every state of the other inputs, and leakage in every input state with no transient before the operating point.
- The header's VDD is held by a source at vdd, so that it settles at once and the switched domain's load stays out of the cell's figures. Only the leakage state with SLEEP at 1 holds VDD at 0 V, as in deep standby, so that it includes the off current of the header.
- The clamp's VDD passes through the cell unused. It is held at vdd and has no pg_pin.

The retention flop scdoze_rdcsff_1 is characterised as a flop, with SAVE and RESTORE held at 0 and VDDAO at vdd in every run of CLK and D. Its Liberty marks it `retention_cell : "rdcsff"`, with VDDAO as its backup_power pg_pin and SAVE and RESTORE as retention pins (`retention_pin (save, "0")` and `(restore, "0")`) on VDDAO. Its figures differ from those of scdoze_dcsff_1 as follows.

- Energies are summed over VDD and VDDAO, because the PMOS bodies of the core sit on VDDAO.
- SAVE and RESTORE have a capacitance and nothing else. It is taken with CLK low, D at 0 and at 1, and the stored value saved by an earlier SAVE pulse, so that neither measured edge moves the balloon or the slave. They have no timing arcs and no internal energy, because what a pulse draws depends on whether the balloon already holds Q, and a `when` condition cannot name the balloon.
- Leakage is taken with both supplies at vdd and the balloon holding the stored value, in the 16 states below. SAVE and RESTORE together, or either of them with CLK high, is not a state in which the cell is used. The transient before each operating point stores the value with CLK, saves it with CLK low, raises CLK again where the state has it high, and only then moves D and raises SAVE or RESTORE.

| CLK | SAVE | RESTORE | D | Stored value |
|---|---|---|---|---|
| 0 | 0 | 0 | 0, 1 | 0, 1 |
| 0 | 1 | 0 | 0, 1 | 0, 1 |
| 0 | 0 | 1 | 0, 1 | 0, 1 |
| 1 | 0 | 0 | 0, 1 | 0, 1 |

Before a cell has a layout, `tclsh char/netlist.tcl cells/CELL/CELL.cdl build/schematic/CELL.spice` writes its schematic as an ngspice netlist for `-netlist`.

char/tests holds the characteriser's unit tests (`tclsh char/tests/all.tcl`). A few of them run ngspice on the schematics of scdoze_dcsff_1, scdoze_iso0_1, scdoze_hdrsw_1 and scdoze_rdcsff_1.

## Flops bench

benches/flops.tcl measures our flip-flops beside sg13g2_dfrbp_1 on their extracted netlists, at each corner that signoff gives it (`signoff sim signoff/scdoze.toml flops --corner tt`). It also runs standalone, for example on schematic netlists in a sizing study:

    tclsh benches/flops.tcl -netlist "build/extracted/scdoze_dcsff_1.spice build/extracted/sg13g2_dfrbp_1.spice build/extracted/sg13g2_buf_1.spice" \
        -corner tt -temp 25 -vdd 1.2 -dir build/flops/study -parts energy

Every cell whose name matches scdoze_\*dcsff\*_N is measured, unless `-flops` names the cells. A figure's name starts with the cell's name less `scdoze_` and the drive (dcsff_e0_ratio), and the kit flop's with `kit_`. `-kit` and `-driver` name the kit flop and the driver cell. `-kit ""` leaves out the kit and the ratios, and `-driver ideal` drives the timing runs with straight ramps of `-slew` ns. `-parts` takes any of energy, timing and leakage, `-activities` a list of percentages, `-load` the load on Q in fF, `-step` the longest time step in ns and `-jobs` the number of ngspice workers.

Q carries 5 fF, and the kit's Q_N is left open. VDD and VDDAO are supplies at vdd whose energy counts. RESET_B is tied to the flop's VDD, and SAVE and RESTORE to VSS. Any other pin stops the bench.

The figures are defined as follows.

- Energy per cycle: CLK and D are driven by sg13g2_buf_1 cells, each on a supply source of its own, from ideal sources with 60 ps slews (20-80%). The same deck holds a second pair of buffers on the same sources with no load. A flop's energy is what its own supplies and its two buffers give over 200 counted cycles at 100 MHz, less what the unloaded pair gives, over 200.
- Four settle cycles store the start level. In the counted cycles D changes a quarter period after the rising edge, in exactly round(200 a) cycles for activity a, from 0 to 100% in steps of 10%. The cycles are picked by a Fisher-Yates selection from a 16-bit Galois LFSR (polynomial 0xB400, seed 0xACE1, 16 shifts a draw). Q must show D's level after five of the counted edges.
- The 0% step runs with D = Q = 0 and with D = Q = 1. Its ratio is the greater of the two, each over the kit's run at the same level. energy.dat and the e0_fj figures give the greater energy.
- Clock-to-Q is taken with the same drivers and one flop per deck, from 50% of the CLK pin to 50% of Q, for a rising and a falling Q with D set 3 ns before the edge and held 4 ns after it. The slower edge counts.
- Setup and hold of each D edge follow the characteriser's definition, with the gap taken between the 50% crossings at the flop's pins: the least gap at which the flop stores with at most 10% more clock-to-Q than with a gap of 3 ns, the greater of the switching and the standing race. The gap between the sources is bisected in 12 steps from -0.6 to 2 ns. The greater of the two D edges counts.
- Leakage is the DC power from the flop's supplies in each of the 8 states of CLK, D and the stored value, at gmin 1e-15, after a transient that stores the value. The figure is the mean of the states.

| Figure | Value |
|---|---|
| e0_ratio, e100_ratio | energy per cycle at 0% and 100% activity over the kit's |
| e_peak_ratio | greatest ratio of the eleven steps |
| cq_ratio | slower clock-to-Q over the kit's |
| dq_ratio | greater setup plus slower clock-to-Q, over the same sum for the kit |
| hold_excess_ps | greater hold less the kit's, in ps |
| leak_ratio | mean leakage over the kit's |
| e0_fj, e100_fj, cq_ps, setup_ps, hold_ps, leak_pw | the figures themselves, also for the kit |

The loaded buffer dissipates a little more than the unloaded one, so the energy of a pin lies just above its C V^2. 2 fF on CLK comes out at 3.05 fJ per cycle at tt, against 2.88 fJ (test hand_clock_load).

The energy decks leave ngspice's trtol at its default, and the timing and leakage decks use the characteriser's options. Every transient has a maximum step of 1 ns. A tenth of it changed no verdict and moved no figure by more than 0.2% at tt and 0.3% at ss (the bench standalone with `-step 0.1` on build/extracted, against `signoff sim signoff/scdoze.toml flops` at each corner). benches/tests/flops.test reruns one energy point and one clock-to-Q with a tenth of the step.

`make` writes energy.dat and a plot of energy per cycle against activity for each corner into build/flops/ (energy_tt.png and energy_ss.png).

benches/probes/sizing.tcl is the sizing study of the flop core. It writes each of its points as a schematic netlist of the 26-transistor core (benches/probes/dcsff_26.cdl) or of the present one, with device sizes changed and the wiring of the first 28-site layout added as capacitors to VSS, scaled per point. It runs the flops bench's timing and 0% energy on them beside sg13g2_dfrbp_1 at tt and ss and prints one table per corner (`tclsh benches/probes/sizing.tcl`, after `make extract`). doc/dcsff.md gives its result.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/CELL/ | schematic (CDL), layout source and Verilog model of each cell |
| char/ | the characteriser and its tests |
| lib/ | Liberty at the typical and slow corners, written by the characteriser |
| lef/ | LEF abstracts, written by Magic |
| tcl/ | the layout procedures (namespace scdoze), the 31-transistor core of scdoze_dcsff_1 (tcl/dcsff.tcl), the cell builder tcl/build.tcl that Magic runs, and their tests in tcl/tests; the layout sources of scdoze_dcsff_1 and scdoze_rdcsff_1 both place that core |
| benches/ | ngspice benches of the specification's rows and our own, the probes behind the cell notes, and their tests in benches/tests |
| checks/ | our own layout checks and their tests in checks/tests |
| tests/cases/ | netlists and inputs that our tests run on; tests/known_misses lists the cases that fail and do not fail CI |
| tests/faults/ | planted faults: patches that signoff applies to a copy of the project, each of which must make one check fail |
| doc/ | a note per cell, and the project's design review table |
| .ci/run | CI: installs Tcl and tcllib where missing, checks the tools, runs `make test` |
| signoff/ | the sign-off configuration, the project's copy of the locked specification and the pending list |
