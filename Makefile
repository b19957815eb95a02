# Ardivo build and test

SIGNOFF ?= signoff
CONFIG := signoff/ardivo.toml
STREAMS := build/streams

.PHONY: all sources main test unit-tests bias-ramp crossings bias-zero noise signoff clean

all: encoder streams sources layout main

include rtl/encoder.mk
include model/modulator.mk
include model/model.mk
include layout/layout.mk

# Code sources for the whole-circuit benches
sources: $(STREAMS)/stream_pwl.spice $(STREAMS)/levels_pwl.spice \
	$(STREAMS)/supply_pwl.spice $(STREAMS)/settle_pwl.spice \
	$(STREAMS)/levels_bits.spice $(STREAMS)/supply_bits.spice $(STREAMS)/settle_bits.spice \
	$(STREAMS)/startup_bits.spice

$(STREAMS)/stream_pwl.spice: $(STREAMS)/stream.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

$(STREAMS)/levels_pwl.spice: tests/cases/levels_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

$(STREAMS)/supply_pwl.spice: tests/cases/supply_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

# The settling bench stretches the transfer phase of cycle 22
$(STREAMS)/settle_pwl.spice: tests/cases/settle_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@ 325.5208 1 22

# Encoder bits from the RTL for the benches that hold codes
$(STREAMS)/%_bits.spice: tests/cases/%_codes.txt $(ENCODER_BUILD)/encoder_pwl.vvp
	mkdir -p $(@D)
	vvp -n $(ENCODER_BUILD)/encoder_pwl.vvp +codes=$< +out=$@

$(STREAMS)/settle_bits.spice: tests/cases/settle_codes.txt $(ENCODER_BUILD)/encoder_pwl.vvp
	mkdir -p $(@D)
	vvp -n $(ENCODER_BUILD)/encoder_pwl.vvp +codes=$< +out=$@ +stretch=22

# The start-up bench releases reset halfway up its 10 us ramp
$(STREAMS)/startup_bits.spice: tests/cases/startup_codes.txt $(ENCODER_BUILD)/encoder_pwl.vvp
	mkdir -p $(@D)
	vvp -n $(ENCODER_BUILD)/encoder_pwl.vvp +codes=$< +out=$@ +ramp=10000 +release=5000

# Whole circuit at the typical corner on a modulator stream
main: encoder sources layout
	@echo "main: stream bench at tt, about 4 CPU-minutes, figures when it ends"
	$(SIGNOFF) sim $(CONFIG) stream --corner tt

# Tests, then sign-off of every configuration
test: encoder streams sources unit-tests encoder-test encoder-mutants signoff

unit-tests: streams $(ENCODER_BUILD)/encoder_pwl.vvp model
	tclsh tests/measure_test.tcl
	tclsh tests/codes_pwl_test.tcl
	tclsh tests/encoder_pwl_test.tcl
	tclsh tests/post_test.tcl
	tclsh tests/noise_test.tcl
	tclsh tests/run_times_test.tcl
	tclsh tests/model_test.tcl

signoff: encoder sources model
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|*.rows.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Each block's shortest bench at the crossings of the ranges
crossings: encoder sources layout
	$(SIGNOFF) run signoff/crossings.toml

# Bias alone on a 1 ms supply ramp at both extremes, run outside CI
bias-ramp:
	$(SIGNOFF) sim $(CONFIG) bias_ramp --corner ss_cold --out build/signoff/bias_ramp_ss_cold
	$(SIGNOFF) sim $(CONFIG) bias_ramp --corner ff_hot --out build/signoff/bias_ramp_ff_hot

# Bias start-up from zero current and on a 10 ms ramp, and the integrator noise, at every corner
bias-zero:
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) bias_zero --corner $$corner --out build/signoff/bias_zero_$$corner || exit 1; \
	done

noise:
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) noise --corner $$corner --out build/signoff/noise_$$corner || exit 1; \
	done

clean:
	rm -rf build
