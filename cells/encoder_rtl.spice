* Encoder, RTL view

* The RTL runs in Icarus through d_cosim, from the file that `make encoder`
* compiles. Inputs switch at half the vdd parameter. Outputs swing between
* ground and the vdd parameter, so the vdd and vss ports carry no current.
* Icarus can run once a process: one instance a deck and one transient run.
.subckt encoder_rtl clk rst_n test_therm code0 code1 code2 code3 d0 d1 d2 d3 d4 d5 d6 d7 overrange vdd vss

* input thresholds
ainputs [clk rst_n test_therm code3 code2 code1 code0]
+ [clk_bit rst_n_bit test_therm_bit code3_bit code2_bit code1_bit code0_bit] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* encoder
* The input bridge sees the clock crossing at the next time point, which adds
* up to about 0.25 ns with a 2 ns step limit. With it, clock to output is 0.3
* to 0.4 ns, as in the kit-cell view at tt.
alogic [clk_bit rst_n_bit test_therm_bit code3_bit code2_bit code1_bit code0_bit]
+ [overrange_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit] encoder_logic
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_rtl.vvp"]
+ delay=100p

* output drivers, edges of the kit-cell flip-flops into 10 fF
aoutputs [overrange_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ [overrange d7 d6 d5 d4 d3 d2 d1 d0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=100p

.ends encoder_rtl
