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

.PHONY: all rtl test typ testmode model logic flow layout plot check crossed mismatch skew cks calplant clean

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

# Two runs at once in one tree would share build/tests, where one deletes
# the model binary and output tables that the other is reading, so each run
# holds a lock on it
test:
	@mkdir -p build
	flock build/tests.lock sh -c 'tclsh tests/run.tcl && tclsh tests/plant_mim.tcl'

typ: rtl
	signoff sim signoff/rumdac.toml typ --corner tt

testmode: rtl
	@if ! [[ "$(CAP)" =~ ^[0-7]$$ ]]; then \
	    echo "testmode: CAP must be a unit number from 0 to 7, not '$(CAP)'" >&2; exit 2; fi
	signoff sim signoff/rumdac.toml weights --corner tt
	@tclsh measure/testmode.tcl build/signoff/rumdac.sim.weights/spec/weights/tt/weights/weights.dat $(CAP)

# ----------------------------------------------------------------------
# Model, controller logic and flow
# ----------------------------------------------------------------------

# The model benches at typical (calib's first mismatch sample), their files
# in build/model for the datasheet, and the model's plots in doc/
model: rtl layout
	signoff sim signoff/rumdac.toml model --corner tt --out build/model/run.model
	signoff sim signoff/rumdac.toml calib --corner tt --samples 2 --out build/model/run.calib
	tclsh model/collect.tcl build/model/run.model/spec/model/tt \
	    $$(ls -d build/model/run.calib/spec/calib/tt* | head -1) tt build/model
	tclsh doc/datasheet.tcl -model build/model -work build/datasheet -only model

logic:
	signoff sim signoff/rumdac.toml logic --corner tt --out build/signoff/logic

flow:
	tclsh flow/run.tcl

# ----------------------------------------------------------------------
# Drawn MDAC core: drawing, DRC, LVS and extraction in build/layout
# ----------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mdac.tcl < /dev/null

# Plot for the documents, kept out of make layout so that CI leaves the
# committed picture alone
plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/mdac_core.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/mdac_core.png

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

# The configurations run side by side, each into its own log
check: rtl test layout
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/check.$$name.log 2>&1; echo $$? > build/check.$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/check.$$name.log; \
	    [ "$$(cat build/check.$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------

CROSSED_BENCHES := ota startup stage subadc
CROSSED_CORNERS := ss_cold ff_hot_lv ss_rc_low ff_rc_high

crossed: rtl layout
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    signoff sim corners/crossed.toml $$bench --corner $$corner --samples 2 \
	        --out build/signoff/crossed.$$bench.$$corner || status=1; \
	done; done; exit $$status

mismatch: rtl layout
	signoff sim corners/mismatch.toml stage --corner tt --samples 5 --out build/signoff/mismatch

skew: rtl layout
	signoff sim corners/review.toml skew --corner tt --at skew=-2e-10,0,2e-10 --out build/signoff/skew

# CKS 0.25 ns early (0.5 ns would fall with CK1), on time and 0.5 ns late
cks: rtl layout
	signoff sim signoff/rumdac.toml sfdr --corner tt --at tsf=45.25n,45.5n,46n --out build/signoff/sfdr_cks

# Calib at ss on a copy of the extracted core with unit 3 drawn 1 % large
calplant: rtl layout
	tclsh bench/calplant.tcl build/calplant

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

# Results of make check and make model, unless named here
SIGNOFF_DIR ?= build/signoff/rumdac
CORE_DIR    ?= build/signoff/mdac_core
MODEL_DIR   ?= build/model

.PHONY: datasheet

datasheet:
	tclsh doc/datasheet.tcl -signoff "$(SIGNOFF_DIR)" -core "$(CORE_DIR)" -model "$(MODEL_DIR)" -work build/datasheet
