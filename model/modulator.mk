# Modulator code streams

STREAMS_BUILD := build/streams

.PHONY: streams

streams: $(STREAMS_BUILD)/stream.txt $(STREAMS_BUILD)/long.txt

$(STREAMS_BUILD)/modulator_tb.vvp: model/modulator.sv model/modulator_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s modulator_tb -o $@ $^

# One period of a -3 dBFS tone in 96 samples (32 kHz)
$(STREAMS_BUILD)/stream.txt: $(STREAMS_BUILD)/modulator_tb.vvp
	vvp -n $< +amplitude=-3 +bin=1 +samples=96 +out=$@

# Seven periods in 4096 samples (5.25 kHz, in band)
$(STREAMS_BUILD)/long.txt: $(STREAMS_BUILD)/modulator_tb.vvp
	vvp -n $< +amplitude=-3 +bin=7 +samples=4096 +out=$@
