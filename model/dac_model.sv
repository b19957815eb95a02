// Real-number model of the array and lossy integrator

`timescale 1ns / 1ps

// One transfer a clock, on the rising edge, from the bits that the elements
// sampled in the phase before it:
//
//   (CF + CD) (v[n] + g(v[n]) / beta) = CF (v[n-1] + g(v[n-1])) + Q[n]
//
// with beta = (CF + CD) / (CF + CD + CS) and g(v) the OTA's differential input
// that holds the output at v. Without g this is v[n] = p v[n-1] + Q[n] / (CF + CD),
// p = CF / (CF + CD). Q[n] sums +0.8 V CuP_k for each element at 1 and
// -0.8 V CuN_k for each element at 0. Each noise enters where it acts: kT/C as
// charge in Q, the phi2 OTA deviation as (1 - beta) of it left on CF, the phi1
// OTA noise at readout and the slow 1/f at the OTA input through the loop.
// The transistors' held and averaged errors of each code come with the OTA
// curve, so the instance without the amplifier stays a pure quantisation
// reference.
module dac_model #(
    parameter bit DRAWN = 1'b1,
    parameter bit AMPLIFIER = 1'b1,
    parameter bit NOISE = 1'b1,
    parameter int STREAM = 1
) (
    input  logic       clk,
    input  logic [7:0] d,
    output real        out
);

    localparam real REFERENCE = 0.8;
    localparam real RATE = 3.072e6;
    localparam real BAND_LOW = 20.0;
    localparam real BAND_HIGH = 20.0e3;
    localparam real PI = 3.14159265358979323846;
    localparam int OTA_TERMS = 5;
    localparam int FLICKER_SECTIONS = 9;

    // Block figures, read from the parameter file
    real cu_p [8];
    real cu_n [8];
    real cf, cd;
    real ota [OTA_TERMS];
    real settling;
    real charge_rms, state_rms, readout_rms, flicker_rms;
    real held_error [9];
    real averaged_error [9];
    bit  averaged_mode;

    // Offset charge of each transfer, set by the step testbench only
    real extra = 0.0;

    // State
    real state;
    real weight_p [8];
    real weight_n [8];
    real beta;
    int  seed;
    real loop;
    real flicker_pole [FLICKER_SECTIONS];
    real flicker_drive [FLICKER_SECTIONS];
    real flicker_state [FLICKER_SECTIONS];
    real flicker_gain;

    // Input needed to hold the output, g(v) = sum ota[k] v^(k+1)
    function automatic real amplifier_input(input real level);
        real power, result;
        power = level;
        result = 0.0;
        for (int k = 0; k < OTA_TERMS; k++) begin
            result += ota[k] * power;
            power *= level;
        end
        return AMPLIFIER ? result : 0.0;
    endfunction

    // Unit normal deviate with a fixed seed
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Share of a unit-variance first-order section's power inside the band
    function automatic real section_share(input real pole);
        real stretch, low, high;
        stretch = (1.0 + pole) / (1.0 - pole);
        low = $atan(stretch * $tan(PI * BAND_LOW / RATE));
        high = $atan(stretch * $tan(PI * BAND_HIGH / RATE));
        return 2.0 / PI * (high - low);
    endfunction

    // Read the block figures
    task automatic read_parameters();
        string path, name, tail;
        int file, status, found, index;
        real value;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "dac_model: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dac_model: cannot read %s", path);
        found = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %f\n", name, value);
            if (status != 2)
                $fatal(1, "dac_model: %s holds a line that is not a name and a number", path);
            found++;
            tail = name.substr(name.len() - 1, name.len() - 1);
            index = tail.atoi();
            if (name.len() == 5 && name.substr(0, 3) == "cu_p" && index < 8)
                cu_p[index] = value;
            else if (name.len() == 5 && name.substr(0, 3) == "cu_n" && index < 8)
                cu_n[index] = value;
            else if (name.len() == 4 && name.substr(0, 2) == "ota" && index < OTA_TERMS)
                ota[index] = value;
            else if (name.len() == 15 && name.substr(0, 13) == "averaged_error" && index < 9)
                averaged_error[index] = value;
            else if (name.len() == 11 && name.substr(0, 9) == "held_error" && index < 9)
                held_error[index] = value;
            else if (name == "cf")
                cf = value;
            else if (name == "cd")
                cd = value;
            else if (name == "settling")
                settling = value;
            else if (name == "charge_rms")
                charge_rms = value;
            else if (name == "state_rms")
                state_rms = value;
            else if (name == "readout_rms")
                readout_rms = value;
            else if (name == "flicker_rms")
                flicker_rms = value;
            else if (name == "seed")
                seed = $rtoi(value);
            else
                $fatal(1, "dac_model: %s names an unknown figure %s", path, name);
        end
        $fclose(file);
        if (found != 16 + OTA_TERMS + 9 + 9 + 8)
            $fatal(1, "dac_model: %s holds %0d figures, not %0d", path, found, 16 + OTA_TERMS + 9 + 9 + 8);
    endtask

    initial begin
        real mean, sampled, corner, share;
        string mode;

        read_parameters();
        if (cf <= 0.0 || cd <= 0.0)
            $fatal(1, "dac_model: CF and CD must be positive");
        averaged_mode = $value$plusargs("mode=%s", mode) && mode == "averaged";

        // Choose drawn or ideal weights
        mean = 0.0;
        for (int k = 0; k < 8; k++)
            mean += (cu_p[k] + cu_n[k]) / 16.0;
        sampled = 0.0;
        for (int k = 0; k < 8; k++) begin
            weight_p[k] = DRAWN ? cu_p[k] : mean;
            weight_n[k] = DRAWN ? cu_n[k] : mean;
            sampled += (weight_p[k] + weight_n[k]) / 2.0;
        end
        beta = (cf + cd) / (cf + cd + sampled);
        loop = (sampled + cd) / cd;

        // Seed each stream apart
        seed = seed * 7919 + STREAM;

        // 1/f noise at the OTA input from first-order sections two octaves apart
        share = 0.0;
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            corner = 5.0 * 4.0 ** k;
            flicker_pole[k] = $exp(-2.0 * PI * corner / RATE);
            flicker_drive[k] = $sqrt(1.0 - flicker_pole[k] * flicker_pole[k]);
            flicker_state[k] = normal();
            share += section_share(flicker_pole[k]);
        end
        flicker_gain = flicker_rms / $sqrt(share);

        state = 0.0;
        out = 0.0;
    end

    // Transfer on the rising edge
    always @(posedge clk) begin
        real charge, previous, target, level, noise, flicker;
        int  ones;

        // Element charges
        charge = 0.0;
        ones = 0;
        for (int k = 0; k < 8; k++) begin
            if (d[k]) begin
                charge += REFERENCE * weight_p[k];
                ones++;
            end else begin
                charge -= REFERENCE * weight_n[k];
            end
        end

        // Transistor error of the held level, and kT/C of CS and CD
        charge += extra;
        if (AMPLIFIER)
            charge += cd * held_error[ones];
        if (NOISE)
            charge += charge_rms * normal();

        // Solve the charge balance with the OTA's static input
        previous = state;
        target = (cf * (previous + amplifier_input(previous)) + charge) / (cf + cd);
        level = target;
        for (int k = 0; k < 4; k++)
            level = target - amplifier_input(level) / beta;

        // Leave the unsettled part of the step
        if (AMPLIFIER)
            level -= settling * (level - previous);

        // Leave (1 - beta) of the phi2 deviation on CF
        if (NOISE)
            level += (1.0 - beta) * state_rms * normal();
        state = level;

        // Read out with phi1 noise and the 1/f through the loop
        noise = 0.0;
        if (NOISE) begin
            flicker = 0.0;
            for (int k = 0; k < FLICKER_SECTIONS; k++) begin
                flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * normal();
                flicker += flicker_state[k];
            end
            noise = readout_rms * normal() + loop * flicker_gain * flicker;
        end
        out = state + noise + (averaged_mode && AMPLIFIER ? averaged_error[ones] : 0.0);
    end

endmodule
