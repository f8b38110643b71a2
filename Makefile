# ------------------------------------------------------------------------------
# Makefile : Livqs build and check targets
# ------------------------------------------------------------------------------

BUILD   := build
PYTHON  ?= python3

.PHONY: all test signoff loop cosim walk behav clean

all: cosim walk

JOBS    ?= $(shell nproc)

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# every configuration in signoff/, whole
signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: the locked loop at the typical corner, and its lock plot
# ------------------------------------------------------------------------------

LOOP_RUN := $(BUILD)/signoff/dll.sim.loop/spec/loop/tt

loop: all
	LOOP_FORM=whole signoff sim signoff/dll.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) doc/lock_tt_533.png

# ------------------------------------------------------------------------------
# Control logic co-simulation
# ------------------------------------------------------------------------------

CTRL_RTL  := rtl/dll_reset_sync.sv rtl/dll_tdc_encode.sv rtl/dll_ctrl.sv
COSIM_TOP := rtl/dll_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/dll_cosim.so

cosim: $(COSIM_LIB)

# vlnggen names the library after the first .v argument, so the wrapper is
# linked in under that name. A failed build leaves no library behind.
$(COSIM_LIB): $(CTRL_RTL) $(COSIM_TOP)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(COSIM_TOP)) $(COSIM_DIR)/dll_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module dll_cosim \
		dll_cosim.v $(abspath $(CTRL_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: no $@" >&2; exit 1; }

walk: $(COSIM_LIB)
	$(PYTHON) benches/cosim_walk.py $(BUILD)

behav:
	$(PYTHON) tb/behav_loop.py $(BUILD)

clean:
	rm -rf $(BUILD)
