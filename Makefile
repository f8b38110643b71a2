# ------------------------------------------------------------------------------
# Makefile : Livqs build and check targets
# ------------------------------------------------------------------------------

BUILD   := build
PYTHON  ?= python3

.PHONY: all test signoff loop cosim walk synth reset-test clean agree layout sw

all: cosim walk layout sw

# signoff gives each planted fault a quarter of the jobs, so one and a half
# jobs a core lets every fault run its three corners at once.
JOBS    ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# every configuration in signoff/, whole
signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: the loop at the typical corner in its two-run form, and its lock plot
# ------------------------------------------------------------------------------

MAIN_SIM := $(BUILD)/signoff/dll.sim.loop
MAIN_RUN := $(MAIN_SIM)/spec/loop/tt

.PHONY: main

# The lock plot goes into the run folder, and the exit code is the bench's,
# or 1 when the report finds no lock.
main: all
	signoff sim signoff/dll.toml loop --corner tt; status=$$?; \
	if [ -f $(MAIN_RUN)/fit/fit.json ]; then \
		$(PYTHON) plots/plot_model_lock.py $(MAIN_RUN)/fit/fit.json $(MAIN_RUN)/model_lock.png \
			&& echo "main: lock plot $(MAIN_RUN)/model_lock.png" || status=1; \
	fi; \
	$(PYTHON) benches/main_report.py $(MAIN_SIM) || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Whole transistor loop at the typical corner, and its lock plot
# ------------------------------------------------------------------------------

LOOP_RUN := $(BUILD)/signoff/dll.sim.loop/spec/loop/tt

loop: all
	LOOP_FORM=whole signoff sim signoff/dll.toml loop --corner tt
	$(PYTHON) plots/plot_lock.py $(LOOP_RUN) $(LOOP_RUN)/lock_tt_533.png

# ------------------------------------------------------------------------------
# Control logic co-simulation
# ------------------------------------------------------------------------------

CTRL_RTL  := rtl/dll_reset_sync.sv rtl/dll_tdc_encode.sv rtl/dll_ctrl.sv
LOGIC_RTL := $(CTRL_RTL) rtl/dll_regs.sv rtl/dll_logic.sv
COSIM_TOP := rtl/dll_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/dll_cosim.so

cosim: $(COSIM_LIB)

# vlnggen names the library after the first .v argument, so the wrapper is
# linked in under that name. A failed build leaves no library behind.
$(COSIM_LIB): $(LOGIC_RTL) $(COSIM_TOP)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(COSIM_TOP)) $(COSIM_DIR)/dll_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module dll_cosim \
		dll_cosim.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: no $@" >&2; exit 1; }

walk: $(COSIM_LIB)
	$(PYTHON) benches/cosim_walk.py $(BUILD)

# ------------------------------------------------------------------------------
# Bring-up code
# ------------------------------------------------------------------------------

SW_DIR    := $(BUILD)/sw
SW_LIB    := $(SW_DIR)/liblivqs_bringup.so
SW_CC     ?= gcc
SW_CFLAGS := -std=c99 -O2 -Wall -Wextra -Werror -fPIC

# Extra flags for a test build in its own SW_DIR (the sanitisers)
SW_EXTRA  ?=

sw: $(SW_LIB)

$(SW_LIB): sw/livqs.c sw/livqs.h sw/livqs_regs.h
	mkdir -p $(SW_DIR)
	$(SW_CC) $(SW_CFLAGS) $(SW_EXTRA) -shared -o $@ sw/livqs.c -lm

# ------------------------------------------------------------------------------
# Drawn fine unit
# ------------------------------------------------------------------------------

LAYOUT_DIR := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic runs inside the build folder, so the generated cells never land in
# the source tree. A script error leaves no GDS, which the last line catches.
layout: layout/dll_fine.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/dll_fine.gds
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath layout/dll_fine.tcl) < /dev/null > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@test -f $(LAYOUT_DIR)/dll_fine.gds || { cat $(LAYOUT_DIR)/magic.log; echo "layout: no dll_fine.gds" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Control logic synthesis and reset test
# ------------------------------------------------------------------------------

synth: $(LOGIC_RTL)
	$(PYTHON) benches/synth.py $(BUILD)/synth $(LOGIC_RTL)

reset-test: $(LOGIC_RTL)
	$(PYTHON) tb/reset_test.py $(BUILD)/reset_test

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Solver study: maximum step and options of the timing decks
# ------------------------------------------------------------------------------

# The study runs on a frozen copy of cells/ and of the header and netlist of
# signoff run folders (a loop bench run at tt, any bench at ss_hot), made once
# by its snapshot step.
.PHONY: convergence

convergence:
	$(PYTHON) studies/convergence.py snapshot tt ss_hot
	$(PYTHON) studies/convergence.py run

# ------------------------------------------------------------------------------
# Analog model at tt for the benches without a corner
# ------------------------------------------------------------------------------

MODEL_RUN := $(BUILD)/signoff/dll.sim.model/spec/model/tt

.PHONY: model-table

# signoff sim exits non-zero while a row of the bench is pending, so the
# rule goes on when the run left its fit behind.
model-table:
	signoff sim signoff/dll.toml model --corner tt || test -f $(MODEL_RUN)/fit/fit.json
	$(PYTHON) -m model.analog $(MODEL_RUN)/fit/fit.json model/tt_table.json

# ------------------------------------------------------------------------------
# Logic bench: cocotb cases around the analog model at tt, and the reset test
# ------------------------------------------------------------------------------

.PHONY: logic

logic: $(LOGIC_RTL)
	$(PYTHON) benches/logic.py $(BUILD)/logic

# ------------------------------------------------------------------------------
# Agreement of the model with the transistors after a 533 to 493 MHz step
# ------------------------------------------------------------------------------

# One corner a run (AGREE_CORNER). AGREE_MAX_STEP sets the maximum step of the
# fit and the core run for the convergence runs.
AGREE_CORNER ?= tt

agree: all
	signoff sim signoff/dll.toml agree --corner $(AGREE_CORNER) \
		--out $(BUILD)/agree/$(AGREE_CORNER)

# ------------------------------------------------------------------------------
# Control logic through the ORFS flow on sky130hd
# ------------------------------------------------------------------------------

.PHONY: flow

flow: $(LOGIC_RTL)
	$(PYTHON) benches/flow.py $(BUILD)/flow
