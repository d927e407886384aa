PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS    := scdoze_dcsff_1 scdoze_hdrsw_1 scdoze_iso0_1 scdoze_rdcsff_1
CORNERS  := tt_1p20V_25C ss_1p08V_125C
CONFIG   := signoff/scdoze.toml
JOBS     ?= $(shell nproc)
KIT_FLOP := sg13g2_dfrbp_1
DRIVER   := sg13g2_buf_1

.PHONY: all layout extract lib verilog plot views views-lef views-lib rails unit test clean
.DELETE_ON_ERROR:

all: layout extract lib verilog plot

# LAYOUT

MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_TCL := $(wildcard tcl/*.tcl)
VIEWS      := $(foreach cell,$(CELLS),build/mag/$(cell).mag build/gds/$(cell).gds build/lef/$(cell).lef)

.SECONDEXPANSION:
build/mag/%.mag build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(LAYOUT_TCL)
	@mkdir -p build
	SCDOZE_CELL=$* $(MAGIC) tcl/build.tcl </dev/null >build/$*.layout.log 2>&1 || { tail -n 20 build/$*.layout.log; exit 1; }

layout: $(VIEWS)

# EXTRACTION

extract: layout
	signoff extract $(CONFIG) $(CELLS) $(KIT_FLOP) $(DRIVER)

# CHARACTERISATION

lib: extract
	tclsh char/char.tcl -config $(CONFIG) -netlist 'build/extracted/{cell}.spice' \
		-lef 'build/lef/{cell}.lef' -out build/lib -runs build/char -jobs $(JOBS) $(CELLS)

verilog: lib
	for cell in $(CELLS); do \
		tclsh char/specify.tcl build/lib/scdoze_tt_1p20V_25C.lib $$cell cells/$$cell/$$cell.v build/verilog/$$cell.v || exit 1; \
	done

views-lib: lib verilog
	mkdir -p lib
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# ENERGY PLOT

FLOPS_NETLISTS := $(foreach cell,$(CELLS) $(KIT_FLOP) $(DRIVER),build/extracted/$(cell).spice)

plot: build/flops/energy_tt.png build/flops/energy_ss.png

build/flops/energy_tt.png: FLOPS_CORNER := -corner tt -temp 25 -vdd 1.2
build/flops/energy_ss.png: FLOPS_CORNER := -corner ss -temp 125 -vdd 1.08

build/flops/energy_%.png: extract benches/flops.tcl benches/energy.gp
	@mkdir -p build/flops
	tclsh benches/flops.tcl -netlist "$(FLOPS_NETLISTS)" $(FLOPS_CORNER) -parts energy -jobs $(JOBS) \
		-dir build/flops/$* >build/flops/$*.log 2>&1 || { tail -n 20 build/flops/$*.log; exit 1; }
	gnuplot -e "data='build/flops/$*/energy.dat'; output='$@'; corner='$*'" benches/energy.gp

# COMMITTED VIEWS

views: views-lef views-lib

views-lef: $(CELLS:%=build/lef/%.lef)
	mkdir -p lef
	cp $^ lef/

# RAIL CHECK

# Every cell is checked before the target fails, so one run lists them all.
rails: $(CELLS:%=build/gds/%.gds)
	@status=0; for cell in $(CELLS); do \
		klayout -b -r checks/rails.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell || status=1; \
	done; exit $$status

# TESTS

unit:
	tclsh char/tests/all.tcl
	tclsh benches/tests/all.tcl
	tclsh tcl/tests/all.tcl
	tclsh checks/tests/all.tcl

test: all unit
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
