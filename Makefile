#-----------------------------------------------------------------------
# Makefile    Build, plots and sign-off of the FCPLL
#-----------------------------------------------------------------------

CONFIG   := signoff/fcpll.toml
BUILD    := build
OSDI     := $(BUILD)/model/fcpll_vco.osdi

.PHONY: all model tests signoff test loop-plot tuning-plot noise-plot model-loop clean

# Main job: the locked loop at typical with its plot
all: model
	FCPLL_PLOT=$(CURDIR)/doc/lock_tt.png signoff sim $(CONFIG) loop --corner tt

# Behavioural oscillator
model: $(OSDI)

$(OSDI): model/fcpll_vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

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

# Phase noise by source at tt, an estimate from .noise and the ring's
# impulse sensitivity, plotted by gnuplot
noise-plot:
	FCPLL_NOISE_PLOT=$(CURDIR)/doc/phase_noise_tt.png signoff sim $(CONFIG) model --corner tt

model-loop: model
	mkdir -p $(BUILD)/model-loop
	cp model/loop.sp $(BUILD)/model-loop/loop.sp
	sed -i 's#\.\./build/model#$(CURDIR)/$(BUILD)/model#' $(BUILD)/model-loop/loop.sp
	printf 'set num_threads=1\n' > $(BUILD)/model-loop/.spiceinit
	cd $(BUILD)/model-loop && ngspice -b loop.sp > loop.log 2>&1

clean:
	rm -rf $(BUILD)
