// Skew-correction loop, real-number model

`timescale 1ns / 1fs

module skew_loop #(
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
    parameter integer UPDATES = 128,
    parameter integer RECORD = 0,
    parameter logic [5:0] CODE_A = 6'd32
);

    logic clk;
    logic rst_n = 1'b0;
    logic sample_a, sample_b;
    logic signed [7:0] data_a, data_b;
    logic signed [7:0] even_first, odd, even_next;
    logic [5:0] code_b;
    logic signed [28:0] sum;
    logic update;
    integer updates = 0;
    integer recorded = 0;
    logic recording = 1'b0;

    // Two channels and their sub-ADCs, with the triplets for the detector
    front_end_model #(
        .AMPLITUDE_V(AMPLITUDE_V), .FREQUENCY_HZ(FREQUENCY_HZ), .PHASE_RAD(PHASE_RAD), .GAIN_A(GAIN_A), .GAIN_B(GAIN_B),
        .OFFSET_A_V(OFFSET_A_V), .OFFSET_B_V(OFFSET_B_V), .BANDWIDTH_A_HZ(BANDWIDTH_A_HZ), .BANDWIDTH_B_HZ(BANDWIDTH_B_HZ), .INSTANT_A_S(INSTANT_A_S),
        .INSTANT_B_S(INSTANT_B_S), .TAP_LOW_V(TAP_LOW_V), .TAP_STEP_V(TAP_STEP_V), .FIXED_S(FIXED_S), .STARVED_S(STARVED_S),
        .TRIM_PER_V(TRIM_PER_V), .THRESHOLD_V(THRESHOLD_V), .SLOPE_FACTOR(SLOPE_FACTOR), .THERMAL_V(THERMAL_V),
        .LSB_V(LSB_V), .NOISE_LSB(NOISE_LSB),
        .SEED(SEED), .CODE_A(CODE_A)
    )
        front_end (.code_b(code_b), .clk(clk), .even_first(even_first), .odd(odd), .even_next(even_next),
                   .sample_a(sample_a), .sample_b(sample_b), .data_a(data_a), .data_b(data_b));

    skew_detector detector (.clk(clk), .rst_n(rst_n), .even_first(even_first), .odd(odd), .even_next(even_next),
                            .code(code_b), .sum(sum), .update(update));

    // Release reset once both channels have a sample, then report every update
    // With no updates asked for, the detector stays in reset, so the code holds at 32 while the
    // samples are recorded.
    initial begin
        #19 rst_n = (UPDATES > 0);
        recording = (UPDATES == 0 && RECORD > 0);
    end

    always @(posedge clk) begin
        if (update && !recording) begin
            updates = updates + 1;
            $display("update %0d code %0d", updates, code_b);
            if (updates == UPDATES) begin
                $display("code = %0d", code_b);
                if (RECORD > 0)
                    recording = 1'b1;
                else
                    $finish;
            end
        end
    end

    // Print the samples in time order after the last update, while the loop runs on
    always @(negedge sample_a) begin
        if (recording) begin
            #0.5 $display("sample a %0d", data_a);
            recorded = recorded + 1;
        end
    end

    always @(negedge sample_b) begin
        if (recording && recorded > 0) begin
            #0.5 $display("sample b %0d", data_b);
            recorded = recorded + 1;
            if (recorded >= RECORD)
                $finish;
        end
    end

endmodule
