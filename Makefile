# ----------------------------------------------------------------------
# Makefile   rumdac build, benches and sign-off
# ----------------------------------------------------------------------

SHELL := /bin/bash

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice),)
$(error PDK_ROOT=$(PDK_ROOT) has no sky130A standard cells)
endif

CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CAP         ?= 3

.PHONY: all rtl test typ testmode layout check clean

all: rtl

# ----------------------------------------------------------------------
# Controller as kit cells
# ----------------------------------------------------------------------

rtl: build/rtl/controller.sp

build/rtl/controller.sp: rtl/controller.sv rtl/synth.tcl rtl/spice_netlist.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl
	tclsh rtl/spice_netlist.tcl build/rtl/controller.json $(CELLS_SPICE) $@

# ----------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------

test:
	tclsh tests/run.tcl
	tclsh tests/plant_mim.tcl

typ: rtl
	signoff sim signoff/rumdac.toml typ --corner tt

testmode: rtl
	@if ! [[ "$(CAP)" =~ ^[0-7]$$ ]]; then \
	    echo "testmode: CAP must be a unit number from 0 to 7, not '$(CAP)'" >&2; exit 2; fi
	signoff sim signoff/rumdac.toml weights --corner tt
	@tclsh measure/testmode.tcl build/signoff/rumdac.sim.weights/spec/weights/tt/weights.dat $(CAP)

# ----------------------------------------------------------------------
# Drawn MDAC core: drawing, DRC, LVS and extraction in build/layout
# ----------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mdac.tcl < /dev/null

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

check: rtl test
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
