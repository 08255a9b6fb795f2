# keiro-vref build and test targets

SHELL := /bin/bash

COSIM_DIR  := build/cosim
RANDOM_DIR := build/logic-random
RTL        := rtl/trim_ctrl.sv

# Keep host tuning flags out of the Verilator builds, because gcc 12
# miscompiles the generated model under -march=native on some hosts.
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS

# Seeds, START times in ns and targets of the random power-up runs
RANDOM_SEEDS   := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
RANDOM_STARTS  := 1000 23000 47500
RANDOM_TARGETS := 9.7 0.4 14.7 5.2 -1.0 20.0 7.6 2.45

SIGNOFF ?= signoff
CONFIG  := signoff/keiro_vref.toml
PYTHON  ?= python3

.PHONY: all cosim cosim-search logic-random logic-sweep test check search-tt \
        review-runs crossings layout layout-plot logic flow clean

all: cosim layout

# Unit tests of the project's own scripts
test:
	$(PYTHON) -m pytest -v tests

# Everything that CI runs, after the tools are installed
check: all test
	./scripts/signoff_all.sh

# Whole-circuit search at the typical corner
search-tt: cosim
	$(SIGNOFF) sim $(CONFIG) search --corner tt

# Review runs that do not gate CI (results in doc/review-runs.md)
review-runs: cosim
	./scripts/review_runs.sh

# Draw the bandgap core into build/layout/bgr_core.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/bgr_core.tcl
	test -f build/layout/bgr_core.gds

# Redraw the core's plot for the documents
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plot: layout
	$(PLOT_PYTHON) scripts/plot_layout.py build/layout/bgr_core.gds doc/plots/bgr_core_layout.png \
	    --pdk-root $(PDK_ROOT) --width 1000

# Crossing corners, run once outside CI (results in doc/review-runs.md)
crossings: cosim
	./scripts/crossings.sh

# Run the logic bench around the model
logic:
	bash benches/logic.sh

# Route the search logic through the OpenROAD flow and time both corners
flow:
	bash flow/run.sh

# Build the d_cosim library
# vlnggen names its library after a .v source only. With .sv sources ngspice-45
# writes it as .so with no name, so it is renamed here.
cosim: $(COSIM_DIR)/trim_ctrl_cosim.so

$(COSIM_DIR)/trim_ctrl_cosim.so: $(RTL) rtl/trim_ctrl_cosim.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module trim_ctrl_cosim \
	    $(abspath rtl/trim_ctrl_cosim.sv) $(abspath $(RTL))
	cd $(COSIM_DIR) && for name in .so verilated.so; do \
	    if [[ -f $$name ]]; then mv $$name trim_ctrl_cosim.so; fi; \
	done
	test -f $@

# Run the co-simulated search deck
cosim-search: $(COSIM_DIR)/trim_ctrl_cosim.so
	ngspice -b tests/cases/cosim_search.sp | tee $(COSIM_DIR)/cosim_search.log
	grep -q '^search_errors = 0$$' $(COSIM_DIR)/cosim_search.log

# Run the reset testbench from random flop values
$(RANDOM_DIR)/reset_tb: $(RTL) tests/reset_tb.sv
	rm -rf $(RANDOM_DIR)
	mkdir -p $(RANDOM_DIR)
	verilator --binary --timing --x-initial unique --top-module reset_tb \
	    -Mdir $(RANDOM_DIR) -o reset_tb tests/reset_tb.sv $(RTL) > $(RANDOM_DIR)/build.log

logic-random: $(RANDOM_DIR)/reset_tb
	@targets=($(RANDOM_TARGETS)); runs=0; failed=0; \
	for seed in $(RANDOM_SEEDS); do \
	    target=$${targets[$$(( (seed - 1) % $${#targets[@]} ))]}; \
	    for args in "+mode=reset" $(foreach s,$(RANDOM_STARTS),"+mode=powerup +start_ns=$(s)"); do \
	        echo "logic-random: seed $$seed, $$args +target=$$target"; \
	        log=$$($(RANDOM_DIR)/reset_tb +verilator+quiet +verilator+rand+reset+2 \
	            +verilator+seed+$$seed $$args +target=$$target 2>&1); \
	        status=$$?; \
	        grep '^reset_tb' <<< "$$log" | sed 's/^/    /'; \
	        runs=$$((runs + 1)); \
	        if [[ $$status -ne 0 ]] || ! grep -q '^reset_tb result: .* 0 failed$$' <<< "$$log"; then \
	            failed=$$((failed + 1)); \
	            echo "logic-random: seed $$seed failed"; \
	        fi; \
	    done; \
	done; \
	echo "logic-random: $$runs runs, $$failed failed"; \
	[[ $$failed -eq 0 ]]

# Run a search from every flop state
logic-sweep: $(RANDOM_DIR)/reset_tb
	set -o pipefail; $(RANDOM_DIR)/reset_tb +verilator+quiet +mode=sweep 2>&1 \
	    | tee $(RANDOM_DIR)/sweep.log | grep --line-buffered '^reset_tb'
	grep -q '^reset_tb result: .* 0 failed$$' $(RANDOM_DIR)/sweep.log

clean:
	rm -rf $(COSIM_DIR) $(RANDOM_DIR) build/reset build/layout build/logic build/flow
