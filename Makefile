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

layout:

# EXTRACTION

extract:

# CHARACTERISATION

lib:

# COMMITTED VIEWS

views:

# TESTS

unit:
	tclsh benches/tests/all.tcl

test: all unit
	signoff run $(CONFIG)

clean:
	rm -rf build
