PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS    := scdoze_dcsff_1
CORNERS  := tt_1p20V_25C ss_1p08V_125C
CONFIG   := signoff/scdoze.toml
JOBS     ?= $(shell nproc)

.PHONY: all layout extract lib views unit test clean
.DELETE_ON_ERROR:

all: layout extract lib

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

extract:

# CHARACTERISATION

lib:

# COMMITTED VIEWS

views: $(CELLS:%=build/lef/%.lef)
	mkdir -p lef
	cp $^ lef/

# TESTS

unit:
	tclsh benches/tests/all.tcl
	tclsh tcl/tests/all.tcl

test: all unit
	signoff run $(CONFIG)

clean:
	rm -rf build
