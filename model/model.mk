# Real-number model of the array and integrator

MODEL_BUILD := build/model
MODEL_SOURCES := model/modulator.sv $(ENCODER_SOURCES) model/dac_model.sv

.PHONY: model

model: $(MODEL_BUILD)/model_tb $(MODEL_BUILD)/model_tb.vvp $(MODEL_BUILD)/step_tb.vvp

# Compile the spectrum run with Verilator
# Icarus takes about 30 s of CPU for one 65536-sample record, which every
# model run needs, and Verilator about 0.4 s for the same file. The Icarus
# build stays for the model tests, which hold both to the same output.
$(MODEL_BUILD)/model_tb: $(MODEL_SOURCES) model/model_tb.sv
	mkdir -p $(@D)
	rm -rf $(MODEL_BUILD)/verilator
	verilator --binary --timing --build-jobs 2 --top-module model_tb \
		-Mdir $(MODEL_BUILD)/verilator -o model_tb $^ >$(MODEL_BUILD)/verilator.log 2>&1 \
		|| { cat $(MODEL_BUILD)/verilator.log; exit 1; }
	cp $(MODEL_BUILD)/verilator/model_tb $@

$(MODEL_BUILD)/model_tb.vvp: $(MODEL_SOURCES) model/model_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $^

$(MODEL_BUILD)/step_tb.vvp: model/dac_model.sv model/step_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s step_tb -o $@ $^
