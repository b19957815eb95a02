# Ardivo build and test

SIGNOFF ?= signoff
CONFIG := signoff/ardivo.toml
STREAMS := build/streams

.PHONY: all sources main test unit-tests logic-bench reset-test flow bias-ramp crossings bias-zero noise tester datasheet signoff clean

all: encoder streams sources layout main

include rtl/encoder.mk
include model/modulator.mk
include model/model.mk
include layout/layout.mk

# Code sources for the whole-circuit benches
sources: $(STREAMS)/stream_pwl.spice $(STREAMS)/levels_pwl.spice \
	$(STREAMS)/supply_pwl.spice $(STREAMS)/settle_pwl.spice \
	$(STREAMS)/levels_bits.spice $(STREAMS)/supply_bits.spice $(STREAMS)/settle_bits.spice \
	$(STREAMS)/startup_bits.spice $(STREAMS)/test_mode_pwl.spice $(STREAMS)/tester_pwl.spice

$(STREAMS)/stream_pwl.spice: $(STREAMS)/stream.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

$(STREAMS)/levels_pwl.spice: tests/cases/levels_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

$(STREAMS)/supply_pwl.spice: tests/cases/supply_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@

# The settling bench stretches the transfer phase of cycle 22
$(STREAMS)/settle_pwl.spice: tests/cases/settle_codes.txt scripts/codes_pwl.tcl
	tclsh scripts/codes_pwl.tcl $< $@ 325.5208 1 22

# Codes and test pin for the thermometer-mode benches
$(STREAMS)/test_mode_pwl.spice: tests/cases/test_mode_codes.txt scripts/test_mode_pwl.tcl scripts/codes_pwl.tcl scripts/elements.tcl
	tclsh scripts/test_mode_pwl.tcl $< $@

$(STREAMS)/tester_pwl.spice: tests/cases/tester_codes.txt scripts/test_mode_pwl.tcl scripts/codes_pwl.tcl scripts/elements.tcl
	tclsh scripts/test_mode_pwl.tcl $< $@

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
	@echo "main: stream bench at tt, about 5 CPU-minutes, figures when it ends"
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
	tclsh tests/deck_copy_test.tcl
	tclsh tests/icarus_bench_test.tcl
	tclsh tests/flow_test.tcl
	tclsh tests/test_mode_test.tcl
	tclsh tests/datasheet_test.tcl
	tclsh tests/model_test.tcl

# Encoder bench against its reference model, and the reset test on both views
logic-bench:
	tclsh scripts/icarus_bench.tcl logic

reset-test: $(ENCODER_BUILD)/encoder_cells.spice
	tclsh scripts/icarus_bench.tcl reset

# Encoder through the stock flow, about 2 CPU-minutes
flow:
	tclsh scripts/flow.tcl

# Every configuration in signoff/, the small ones beside the whole circuit
# The others take about a minute of a few cores, so they run in the background
# while ardivo.toml, which keeps every core busy for most of CI, prints as it runs.
signoff: encoder sources model
	@mkdir -p build/logs
	@status=0; others=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|*.rows.toml|*.benches.toml|signoff/ardivo.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		echo "signoff: $$config in the background, log build/logs/signoff-$$name.log"; \
		$(SIGNOFF) run $$config >build/logs/signoff-$$name.log 2>&1 & \
		others="$$others $$name:$$!"; \
	done; \
	$(SIGNOFF) run signoff/ardivo.toml || status=1; \
	for entry in $$others; do \
		name=$${entry%%:*}; \
		wait $${entry##*:} || status=1; \
		cat build/logs/signoff-$$name.log; \
	done; \
	exit $$status

# Each block's shortest bench at the crossings of the ranges, kept out of CI
# The configuration lives in sweeps/, so the sign-off loop over signoff/ never runs it.
crossings: encoder sources layout
	@echo "crossings: sweeps/crossings.toml at five corners, figures and verdict when it ends"
	$(SIGNOFF) run sweeps/crossings.toml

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

# Tester procedure on two mismatch samples at tight tolerances, run outside CI
# signoff takes at least two samples for a bench that no row asks for.
tester: encoder sources layout
	@echo "tester: two mismatch samples at tt, about 20 CPU-minutes each, figures when they end"
	$(SIGNOFF) sim $(CONFIG) tester --corner tt --samples 2 -j 2 --out build/signoff/tester
	tclsh scripts/tester_summary.tcl build/signoff/tester/spec/tester build/tester/tester.rst

# Results table and plots from a sign-off run of the whole circuit
RUN ?= build/signoff/ardivo
SPECTRUM ?= tests/cases/spectrum_short.dat
LEVELS_RUN ?= $(RUN)/spec/levels/tt
SETTLE_RUN ?= $(RUN)/spec/settle/tt
LOOP_RUN ?= $(RUN)/spec/loop/tt
NOISE_RUN ?= $(RUN)/spec/noise/tt

datasheet:
	@echo "datasheet: results table and plots from $(RUN)"
	tclsh scripts/results_table.tcl build/datasheet/results.rst $(CONFIG) $(RUN)
	tclsh scripts/datasheet_plots.tcl build/datasheet $(SPECTRUM) $(LEVELS_RUN) $(SETTLE_RUN) $(LOOP_RUN) $(NOISE_RUN)

clean:
	rm -rf build
