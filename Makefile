# Ardivo build and test

SIGNOFF ?= signoff
CONFIG := signoff/ardivo.toml
STREAMS := build/streams

.PHONY: all sources main test unit-tests boot-switch bias-ramp bias-zero noise signoff clean

all: encoder streams sources main

include rtl/encoder.mk
include model/modulator.mk

# Code sources for the whole-circuit benches
sources: $(STREAMS)/stream_pwl.spice $(STREAMS)/levels_pwl.spice \
	$(STREAMS)/supply_pwl.spice $(STREAMS)/settle_pwl.spice

$(STREAMS)/stream_pwl.spice: $(STREAMS)/stream.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

$(STREAMS)/levels_pwl.spice: tests/cases/levels_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

$(STREAMS)/supply_pwl.spice: tests/cases/supply_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

# The settling bench stretches the transfer phase of cycle 22
$(STREAMS)/settle_pwl.spice: tests/cases/settle_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@ 325.5208 1 22

# Whole circuit at the typical corner on a modulator stream
main: encoder sources
	$(SIGNOFF) sim $(CONFIG) stream --corner tt

# Tests, then sign-off of every configuration
test: encoder streams sources unit-tests encoder-test boot-switch signoff

unit-tests: streams
	tclsh tests/measure_test.tcl
	tclsh tests/codes_pwl_test.tcl
	tclsh tests/check_boot_switch_test.tcl
	tclsh tests/post_test.tcl
	tclsh tests/noise_test.tcl

boot-switch:
	$(SIGNOFF) sim $(CONFIG) boot_switch --corner ss_cold
	tclsh scripts/check_boot_switch.tcl build/signoff/ardivo.sim.boot_switch/spec/boot_switch/ss_cold/run.log

signoff: encoder sources
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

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
