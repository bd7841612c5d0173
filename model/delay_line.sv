// Delay line, real-number model

`timescale 1ns / 1fs

module delay_line #(
    parameter real TAP_LOW_V = 0.4492,
    parameter real TAP_STEP_V = 6.351e-3,
    parameter real FIXED_S = 225.39e-12,
    parameter real STARVED_S = 26.04e-12,
    parameter real TRIM_PER_V = 1.6416,
    parameter real THRESHOLD_V = 0.3250,
    parameter real SLOPE_FACTOR = 1.3,
    parameter real THERMAL_V = 25.86e-3
) (
    input  logic       clock_in,
    input  logic [5:0] code,
    output logic       clock_out,
    output real        vctrl_v,
    output real        delay_s
);

    real knee_v, conductance_v;

    // Tap of the resistor string that the tree passes to the trimmed gate
    assign vctrl_v = TAP_LOW_V + TAP_STEP_V * code;

    // Starved edge over the fixed and trimmed tail conductances, the trimmed one from weak to strong inversion
    always @* begin
        knee_v = 2.0 * SLOPE_FACTOR * THERMAL_V;
        conductance_v = knee_v * $ln(1.0 + $exp((vctrl_v - THRESHOLD_V) / knee_v));
        delay_s = FIXED_S + STARVED_S / (1.0 + TRIM_PER_V * conductance_v);
    end

    // Pass both edges late by the delay
    always @(clock_in)
        clock_out <= #(delay_s * 1.0e9) clock_in;

endmodule
