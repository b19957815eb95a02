# Encoder views and testbench

ENCODER_SOURCES := rtl/synchroniser.sv rtl/dither_lfsr.sv rtl/switching_block.sv rtl/encoder.sv
ENCODER_BUILD := build/encoder

.PHONY: encoder encoder-test encoder-mutants

encoder: $(ENCODER_BUILD)/encoder_rtl.vvp $(ENCODER_BUILD)/encoder_cells.spice

# RTL view for d_cosim
$(ENCODER_BUILD)/encoder_rtl.vvp: $(ENCODER_SOURCES) rtl/encoder_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s encoder_cosim -o $@ $^

# Bit generator for the static-code benches
$(ENCODER_BUILD)/encoder_pwl.vvp: $(ENCODER_SOURCES) rtl/encoder_pwl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s encoder_pwl -o $@ $^

# Kit-cell view
$(ENCODER_BUILD)/encoder_cells.spice: $(ENCODER_SOURCES) rtl/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp TERM=dumb yosys -q -l $(ENCODER_BUILD)/synth.log -c rtl/synth.tcl

encoder-test: $(ENCODER_SOURCES) tests/encoder_tb.sv build/streams/long.txt
	mkdir -p build/tests
	iverilog -g2012 -Wall -s encoder_tb -o build/tests/encoder_tb.vvp $(ENCODER_SOURCES) tests/encoder_tb.sv
	vvp -n build/tests/encoder_tb.vvp +stream=build/streams/long.txt

# Planted RTL bugs that the testbench must catch
encoder-mutants: $(ENCODER_SOURCES) tests/encoder_tb.sv build/streams/long.txt
	tclsh tests/encoder_mutants.tcl
