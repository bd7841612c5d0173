// Two channels with their delay lines and sub-ADCs, real-number model

`timescale 1ns / 1fs

module front_end_model #(
    parameter real AMPLITUDE_V = 0.25,
    parameter real FREQUENCY_HZ = 488.28125e6,
    parameter real PHASE_RAD = 0.0,
    parameter real GAIN_A = 0.82,
    parameter real GAIN_B = 0.82,
    parameter real OFFSET_A_V = 0.0,
    parameter real OFFSET_B_V = 0.0,
    parameter real BANDWIDTH_A_HZ = 4.0e9,
    parameter real BANDWIDTH_B_HZ = 4.0e9,
    parameter real INSTANT_A_S = 0.0,
    parameter real INSTANT_B_S = 0.0,
    parameter real TAP_LOW_V = 0.21506,
    parameter real TAP_STEP_V = 5.7418e-3,
    parameter real FIXED_S = 278.18e-12,
    parameter real STARVED_S = 18.67e-12,
    parameter real TRIM_PER_V = 2.344,
    parameter real THRESHOLD_V = 0.2544,
    parameter real SLOPE_FACTOR = 1.22,
    parameter real THERMAL_V = 25.86e-3,
    parameter real LSB_V = 1.05 * 0.5 * 0.82 / 256.0,
    parameter real NOISE_LSB = 0.5,
    parameter integer SEED = 1,
    parameter logic [5:0] CODE_A = 6'd32
) (
    input  logic [5:0]        code_b,
    output logic              clk,
    output logic signed [7:0] even_first,
    output logic signed [7:0] odd,
    output logic signed [7:0] even_next,
    output logic              sample_a,
    output logic              sample_b,
    output logic signed [7:0] data_a,
    output logic signed [7:0] data_b
);

    logic clkp = 1'b0;
    logic clkn = 1'b1;
    real held_a, held_b;
    real vctrl_a, vctrl_b, delay_a, delay_b;
    real amplitude_v = AMPLITUDE_V;
    real frequency_hz = FREQUENCY_HZ;
    real phase_rad = PHASE_RAD;

    initial clk = 1'b0;

    // 500 MHz sampling clocks, A falls on even nanoseconds
    always #1 begin
        clkp = ~clkp;
        clkn = ~clkn;
    end

    // Channel A at its fixed code, B at the detector's code
    delay_line #(.TAP_LOW_V(TAP_LOW_V), .TAP_STEP_V(TAP_STEP_V), .FIXED_S(FIXED_S), .STARVED_S(STARVED_S),
                 .TRIM_PER_V(TRIM_PER_V), .THRESHOLD_V(THRESHOLD_V), .SLOPE_FACTOR(SLOPE_FACTOR), .THERMAL_V(THERMAL_V))
        line_a (.clock_in(clkp), .code(CODE_A), .clock_out(sample_a), .vctrl_v(vctrl_a), .delay_s(delay_a));
    delay_line #(.TAP_LOW_V(TAP_LOW_V), .TAP_STEP_V(TAP_STEP_V), .FIXED_S(FIXED_S), .STARVED_S(STARVED_S),
                 .TRIM_PER_V(TRIM_PER_V), .THRESHOLD_V(THRESHOLD_V), .SLOPE_FACTOR(SLOPE_FACTOR), .THERMAL_V(THERMAL_V))
        line_b (.clock_in(clkn), .code(code_b), .clock_out(sample_b), .vctrl_v(vctrl_b), .delay_s(delay_b));

    ti_channel #(.GAIN(GAIN_A), .OFFSET_V(OFFSET_A_V), .BANDWIDTH_HZ(BANDWIDTH_A_HZ), .INSTANT_S(INSTANT_A_S))
        channel_a (.sample(sample_a), .amplitude_v(amplitude_v), .frequency_hz(frequency_hz), .phase_rad(phase_rad), .held_v(held_a));
    ti_channel #(.GAIN(GAIN_B), .OFFSET_V(OFFSET_B_V), .BANDWIDTH_HZ(BANDWIDTH_B_HZ), .INSTANT_S(INSTANT_B_S))
        channel_b (.sample(sample_b), .amplitude_v(amplitude_v), .frequency_hz(frequency_hz), .phase_rad(phase_rad), .held_v(held_b));

    sub_adc #(.LSB_V(LSB_V), .NOISE_LSB(NOISE_LSB), .SEED(SEED)) adc_a (.sample(sample_a), .held_v(held_a), .data(data_a));
    sub_adc #(.LSB_V(LSB_V), .NOISE_LSB(NOISE_LSB), .SEED(SEED + 7919)) adc_b (.sample(sample_b), .held_v(held_b), .data(data_b));

    // Pick a triplet every 8 ns: A at 8m, B at 8m + 1, A at 8m + 2, then clock the detector
    always begin
        #1.5 even_first = data_a;
        #1.0 odd = data_b;
        #1.0 even_next = data_a;
        #0.5 clk = 1'b1;
        #4.0 clk = 1'b0;
    end

endmodule
