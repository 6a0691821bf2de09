#-----------------------------------------------------------------------
# Makefile    Build, plots and sign-off of the FCPLL
#-----------------------------------------------------------------------

CONFIG   := signoff/fcpll.toml
BUILD    := build
OSDI     := $(BUILD)/model/fcpll_vco.osdi
PACKAGES := gnuplot-nox tcl make python3-numpy iverilog
RTL      := rtl/synchroniser.sv rtl/frequency_counter.sv rtl/fcpll_controller.sv
COSIM    := $(BUILD)/controller/fcpll_controller_cosim.so
CELL     ?= vco
CORNER   ?= tt
JOBS     ?= $(shell nproc)

.PHONY: all setup model controller controller-demo controller-calibration tests signoff test
.PHONY: tuning-plot standby-plot noise-plot model-loop block results test-logs wire-study flow flow-plot clean

# Main job: the locked loop at typical with its plot
all: setup model
	FCPLL_PLOT=$(CURDIR)/doc/lock_tt.png signoff sim $(CONFIG) loop --corner tt

# Debian packages that the benches and plots use
# The kit, ngspice, OpenVAF, Verilator and signoff come with the image;
# a missing one stops here rather than half-way through a run.
setup:
	@missing=""; for p in $(PACKAGES); do dpkg -s $$p > /dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	    echo "installing$$missing"; \
	    DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing > /dev/null; \
	fi
	@for tool in ngspice openvaf verilator tclsh gnuplot iverilog python3 signoff openroad yosys; do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -n "$$FLOW_HOME" || { echo "FLOW_HOME is not set"; exit 1; }

# Behavioural oscillator
model: $(OSDI)

$(OSDI): model/fcpll_vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Controller for d_cosim
# vlnggen names the library after its first .v argument, so the wrapper
# goes first.
controller: $(COSIM)

$(COSIM): rtl/fcpll_controller_cosim.v $(RTL)
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	cd $(dir $@) && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	test -f $@

controller-demo: controller
	tclsh tests/logic/cosim_demo.tcl $(CURDIR)/$(COSIM) $(CURDIR)/$(BUILD)/controller/demo

# Calibration at tt with the force switches, about 16 us of simulated time
controller-calibration: controller
	tclsh tests/logic/cosim_calibration.tcl $(CURDIR)/$(COSIM) $(CURDIR)/$(BUILD)/controller/calibration

# Measurement tests
tests: setup
	tclsh tests/all.tcl

# Whole sign-off
signoff: setup model
	signoff run $(CONFIG)

test: tests signoff

# Plots and the behavioural loop
tuning-plot: setup
	FCPLL_PLOT=$(CURDIR)/doc/tuning_tt.png signoff sim $(CONFIG) oscillator --corner tt

# Standby entry and exit at code 1111, tt
standby-plot: setup
	FCPLL_PLOT=$(CURDIR)/doc/standby_tt.png signoff sim $(CONFIG) standby --corner tt

# Phase noise by source at tt, an estimate from .noise and the ring's
# impulse sensitivity, plotted by gnuplot
noise-plot: setup
	FCPLL_NOISE_PLOT=$(CURDIR)/doc/phase_noise_tt.png signoff sim $(CONFIG) model --corner tt

model-loop: setup model
	mkdir -p $(BUILD)/model-loop
	cp model/loop.sp $(BUILD)/model-loop/loop.sp
	sed -i 's#\.\./build/model#$(CURDIR)/$(BUILD)/model#' $(BUILD)/model-loop/loop.sp
	printf 'set num_threads=1\n' > $(BUILD)/model-loop/.spiceinit
	cd $(BUILD)/model-loop && ngspice -b loop.sp > loop.log 2>&1

# Controller through the ORFS flow, its timing and the reset test of the
# routed netlist, about 8 CPU minutes
flow: setup
	signoff sim $(CONFIG) flow --corner tt

flow-plot: setup
	FCPLL_LAYOUT_PLOT=$(CURDIR)/doc/controller_layout.png signoff sim $(CONFIG) flow --corner tt

# One block deck at one locked corner, for example make block CELL=vco CORNER=ss
block: setup
	tclsh benches/block.tcl $(CELL) $(CORNER)

# README results table from the last whole sign-off run, with the
# values.csv files of later single-bench runs named in RUNS over it
results:
	tclsh doc/results.tcl build/signoff/fcpll/spec/values.csv $(RUNS) README.md

# Every corner bench at 0.15 and 0.30 fF of wire, JOBS runs at a time
# It doubles the sign-off's CPU, so CI leaves it out.
wire-study: setup
	tclsh benches/wire_study.tcl run $(JOBS)

# Captured ngspice logs of the log-check tests
test-logs:
	cd tests/cases/logs && for deck in *.sp; do ngspice -b $$deck > $${deck%.sp}.log 2>&1 || true; done

clean:
	rm -rf $(BUILD)
