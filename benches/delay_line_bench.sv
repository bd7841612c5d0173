// Delay-line model at every code

`timescale 1ns / 1fs

module delay_line_bench #(
    parameter real TAP_LOW_V = 0.21506,
    parameter real TAP_STEP_V = 5.7418e-3,
    parameter real FIXED_S = 278.18e-12,
    parameter real STARVED_S = 18.67e-12,
    parameter real TRIM_PER_V = 2.344,
    parameter real THRESHOLD_V = 0.2544,
    parameter real SLOPE_FACTOR = 1.22,
    parameter real THERMAL_V = 25.86e-3
);

    logic clock_in = 1'b1;
    logic clock_out;
    logic [5:0] code;
    real vctrl_v, delay_s, edge_ns;

    delay_line #(.TAP_LOW_V(TAP_LOW_V), .TAP_STEP_V(TAP_STEP_V), .FIXED_S(FIXED_S), .STARVED_S(STARVED_S),
                 .TRIM_PER_V(TRIM_PER_V), .THRESHOLD_V(THRESHOLD_V), .SLOPE_FACTOR(SLOPE_FACTOR), .THERMAL_V(THERMAL_V))
        line (.clock_in(clock_in), .code(code), .clock_out(clock_out), .vctrl_v(vctrl_v), .delay_s(delay_s));

    // Time one falling edge a code through the line
    initial begin
        for (int value = 0; value < 64; value++) begin
            code = 6'(value);
            #5 clock_in = 1'b0;
            edge_ns = $realtime;
            @(negedge clock_out);
            $display("%0d %.6e %.4f", value, ($realtime - edge_ns) * 1.0e-9, vctrl_v);
            #5 clock_in = 1'b1;
            #5;
        end
        $finish;
    end

endmodule
