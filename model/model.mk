# Real-number model of the array and integrator

MODEL_BUILD := build/model
MODEL_SOURCES := model/modulator.sv $(ENCODER_SOURCES) model/dac_model.sv

.PHONY: model

model: $(MODEL_BUILD)/model_tb.vvp $(MODEL_BUILD)/step_tb.vvp

$(MODEL_BUILD)/model_tb.vvp: $(MODEL_SOURCES) model/model_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $^

$(MODEL_BUILD)/step_tb.vvp: model/dac_model.sv model/step_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s step_tb -o $@ $^
