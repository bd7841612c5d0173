// Skew detector testbench

`timescale 1ns / 1fs

module detector_bench #(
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
    parameter integer UPDATES = 40,
    parameter integer RESET_UPDATE = 0,
    parameter integer RESET_CLOCK = 1500,
    parameter integer RESET_CLOCKS = 3,
    parameter logic [5:0] CODE_A = 6'd32
);

    localparam integer TRIPLETS = 4096;

    logic clk;
    logic rst_n = 1'b0;
    logic sample_a, sample_b;
    logic signed [7:0] data_a, data_b;
    logic signed [7:0] even_first, odd, even_next;
    logic [5:0] code_b;
    logic signed [28:0] sum;
    logic update;

    logic [5:0] table_code = '0;
    real table_vctrl, table_delay;
    real delays [0:63];

    logic started = 1'b0;
    logic counting = 1'b0;
    integer updates = 0;
    integer clocks = 0;
    integer since_release = 0;
    integer since_update = 0;
    integer nonzero_samples = 0;
    integer nonzero_sums = 0;
    integer unknown_clocks = 0;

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

    // Spare delay line for the skew table, off the clock
    delay_line #(.TAP_LOW_V(TAP_LOW_V), .TAP_STEP_V(TAP_STEP_V), .FIXED_S(FIXED_S), .STARVED_S(STARVED_S),
                 .TRIM_PER_V(TRIM_PER_V), .THRESHOLD_V(THRESHOLD_V), .SLOPE_FACTOR(SLOPE_FACTOR), .THERMAL_V(THERMAL_V))
        line_table (.clock_in(1'b0), .code(table_code), .clock_out(), .vctrl_v(table_vctrl), .delay_s(table_delay));

    // Print channel B's skew at every code, positive when B samples late
    // The sweep takes 1 fs a code, so it ends long before the first sampling edge at 1 ns.
    initial begin
        for (int code = 0; code < 64; code++) begin
            table_code = 6'(code);
            #1e-6 delays[code] = table_delay;
        end
        for (int code = 0; code < 64; code++)
            $display("skew %0d %.6e", code, delays[code] + INSTANT_B_S - delays[CODE_A] - INSTANT_A_S);
    end

    // Release reset between clock edges, once both channels hold a sample
    initial begin
        #18 rst_n = 1'b1;
        started = 1'b1;
        counting = 1'b1;
        since_release = 0;
    end

    // Pulse reset between two updates
    initial begin
        if (RESET_UPDATE > 0) begin
            wait (updates == RESET_UPDATE);
            repeat (RESET_CLOCK) @(negedge clk);
            $display("reset before sum %0d code %0d", sum, code_b);
            rst_n = 1'b0;
            #0.5 $display("reset low sum %0d code %0d", sum, code_b);
            repeat (RESET_CLOCKS) @(negedge clk);
            #1.0 $display("reset end sum %0d code %0d", sum, code_b);
            rst_n = 1'b1;
            counting = 1'b1;
            since_release = 0;
        end
    end

    // Count clocks and nonzero triplets, report every update
    always @(posedge clk) begin
        if (started) begin
            clocks = clocks + 1;
            since_release = since_release + 1;
            since_update = since_update + 1;
            if ({even_first, odd, even_next} !== '0)
                nonzero_samples = nonzero_samples + 1;
        end
        if (update) begin
            updates = updates + 1;
            since_update = 0;
            $display("update %0d code %0d", updates, code_b);
            if (updates == UPDATES)
                finish();
        end
        if (since_update > 2 * TRIPLETS + RESET_CLOCK) begin
            $display("watchdog: no update in %0d clocks", since_update);
            finish();
        end
    end

    // Check the outputs halfway through every clock
    always @(negedge clk) begin
        if (started) begin
            if (sum !== '0)
                nonzero_sums = nonzero_sums + 1;
            // Reduce with XOR, because Icarus 13 misreports $isunknown of a concatenation
            if ((^{code_b, sum, update}) === 1'bx)
                unknown_clocks = unknown_clocks + 1;
        end
        if (counting && update === 1'b1) begin
            $display("release update after %0d clocks", since_release);
            counting = 1'b0;
        end
    end

    task automatic finish();
        $display("clocks = %0d", clocks);
        $display("nonzero_samples = %0d", nonzero_samples);
        $display("nonzero_sums = %0d", nonzero_sums);
        $display("unknown_clocks = %0d", unknown_clocks);
        $display("code = %0d", code_b);
        $finish;
    endtask

endmodule
