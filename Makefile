#-----------------------------------------------------------------------
# Makefile    Build, plots and sign-off of the FCPLL
#-----------------------------------------------------------------------

CONFIG   := signoff/fcpll.toml
BUILD    := build
OSDI     := $(BUILD)/model/fcpll_vco.osdi
RTL      := rtl/synchroniser.sv rtl/frequency_counter.sv rtl/fcpll_controller.sv
COSIM    := $(BUILD)/controller/fcpll_controller_cosim.so

.PHONY: all model controller controller-demo controller-calibration tests signoff test loop-plot tuning-plot model-loop clean

# Main job: the locked loop at typical with its plot
all: model
	FCPLL_PLOT=$(CURDIR)/doc/lock_tt.png signoff sim $(CONFIG) loop --corner tt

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

# Calibration at tt with the force switches, about 2 CPU minutes
controller-calibration: controller
	tclsh tests/logic/cosim_calibration.tcl $(CURDIR)/$(COSIM) $(CURDIR)/$(BUILD)/controller/calibration

# Measurement tests
tests:
	tclsh tests/all.tcl

# Whole sign-off
signoff: model
	signoff run $(CONFIG)

test: tests signoff

# Plots and the behavioural loop
tuning-plot:
	FCPLL_PLOT=$(CURDIR)/doc/tuning_tt.png signoff sim $(CONFIG) oscillator --corner tt

model-loop: model
	mkdir -p $(BUILD)/model-loop
	cp model/loop.sp $(BUILD)/model-loop/loop.sp
	sed -i 's#\.\./build/model#$(CURDIR)/$(BUILD)/model#' $(BUILD)/model-loop/loop.sp
	printf 'set num_threads=1\n' > $(BUILD)/model-loop/.spiceinit
	cd $(BUILD)/model-loop && ngspice -b loop.sp > loop.log 2>&1

clean:
	rm -rf $(BUILD)
