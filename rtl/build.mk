COSIM_SOURCES := rtl/pll_ctrl_pkg.sv rtl/loop_filter.sv rtl/pll_ctrl_cosim.sv
LOGIC_SOURCES := rtl/pll_ctrl_pkg.sv rtl/synchroniser.sv rtl/reset_sync.sv rtl/edge_counter.sv \
                 rtl/count_window.sv rtl/ref_monitor.sv rtl/seq_divider.sv rtl/adc_ratio.sv \
                 rtl/lock_detect.sv rtl/gain_trim.sv rtl/pll_regs.sv rtl/pll_sequencer.sv \
                 rtl/loop_filter.sv rtl/pll_ctrl.sv
LOGIC_MODULES := $(basename $(notdir $(filter-out rtl/pll_ctrl_pkg.sv,$(LOGIC_SOURCES))))
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/pll_ctrl_cosim.so

.PHONY: cosim rtl-lint

cosim: $(COSIM_LIB)

# vlnggen takes the library name from the first argument ending in .v and
# writes a bare .so for .sv sources, so the wrapper goes in through a .v link.
# The check on inputs.h and outputs.h fails the build if Verilator ever
# reorders the words that tobalo/cosim.py assumes.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/build.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/pll_ctrl_cosim.sv) $(COSIM_DIR)/pll_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --build-jobs 1 --top-module pll_ctrl_cosim \
		$(abspath rtl/pll_ctrl_pkg.sv) pll_ctrl_cosim.v $(abspath rtl/loop_filter.sv) < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	test "$$(grep -o 'in[0-9],31,0' $(COSIM_DIR)/pll_ctrl_cosim_obj_dir/inputs.h | tr '\n' ' ')" \
		= "in3,31,0 in2,31,0 in1,31,0 in0,31,0 "
	test "$$(grep -o 'out[0-9],31,0' $(COSIM_DIR)/pll_ctrl_cosim_obj_dir/outputs.h | tr '\n' ' ')" \
		= "out4,31,0 out3,31,0 out2,31,0 out1,31,0 out0,31,0 "

# every module as its own top, then both tops in Icarus
rtl-lint:
	@set -e; for module in $(LOGIC_MODULES); do \
	  echo "verilator --lint-only -Wall --top-module $$module"; \
	  verilator --lint-only -Wall --top-module $$module $(LOGIC_SOURCES); \
	done
	verilator --lint-only -Wall --top-module pll_ctrl_cosim $(COSIM_SOURCES)
	iverilog -g2012 -Wall -s pll_ctrl -o /dev/null $(LOGIC_SOURCES)
	iverilog -g2012 -Wall -s pll_ctrl_cosim -o /dev/null $(COSIM_SOURCES)


CYCLE_DIR := build/cycle
CYCLE_LIB := $(CYCLE_DIR)/libpll_ctrl_cycle.so

.PHONY: cycle

cycle: $(CYCLE_LIB)

# the whole top as a shared library for tobalo/cycle.py, with internal signals public so the
# shim can read the sequencer state and the gains in use
$(CYCLE_LIB): $(LOGIC_SOURCES) rtl/pll_ctrl_cycle.cpp rtl/build.mk
	rm -rf $(CYCLE_DIR)
	mkdir -p $(CYCLE_DIR)
	verilator --cc --exe --build -j 1 --public-flat-rw --top-module pll_ctrl \
		-Mdir $(CYCLE_DIR)/obj -CFLAGS "-fPIC -O2" -LDFLAGS -shared -o $(abspath $@) \
		$(LOGIC_SOURCES) rtl/pll_ctrl_cycle.cpp > $(CYCLE_DIR)/verilator.log 2>&1 \
		|| { cat $(CYCLE_DIR)/verilator.log; exit 1; }
	test -f $@ || { cat $(CYCLE_DIR)/verilator.log; exit 1; }
