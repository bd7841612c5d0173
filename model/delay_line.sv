// Delay line, real-number model

`timescale 1ns / 1fs

module delay_line #(
    parameter real TAP_LOW_V = 0.4492,
    parameter real TAP_STEP_V = 6.351e-3,
    parameter real FIXED_S = 233.0e-12,
    parameter real STARVED_S = 43.18e-12,
    parameter real TRIM_GAIN = 3.224,
    parameter real THRESHOLD_V = 0.3339,
    parameter real SLOPE_V = 0.5
) (
    input  logic       clock_in,
    input  logic [5:0] code,
    output logic       clock_out,
    output real        vctrl_v,
    output real        delay_s
);

    real overdrive;

    // Tap of the resistor string that the tree passes to the trimmed gate
    assign vctrl_v = TAP_LOW_V + TAP_STEP_V * code;

    // Edge current of the fixed and trimmed pull-downs, with the trimmed device from weak to strong inversion
    always @* begin
        overdrive = $ln(1.0 + $exp((vctrl_v - THRESHOLD_V) / SLOPE_V));
        delay_s = FIXED_S + STARVED_S / (1.0 + TRIM_GAIN * overdrive * overdrive);
    end

    // Pass both edges late by the delay
    always @(clock_in)
        clock_out <= #(delay_s * 1.0e9) clock_in;

endmodule
