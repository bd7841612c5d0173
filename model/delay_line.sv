// Delay line, real-number model

`timescale 1ns / 1fs

module delay_line #(
    parameter real TAP_LOW_V = 0.21506,
    parameter real TAP_STEP_V = 5.7418e-3,
    parameter real FIXED_S = 278.18e-12,
    parameter real STARVED_S = 18.67e-12,
    parameter real TRIM_PER_V = 2.344,
    parameter real THRESHOLD_V = 0.2544,
    parameter real SLOPE_FACTOR = 1.22,
    parameter real THERMAL_V = 25.86e-3
) (
    input  logic       clock_in,
    input  logic [5:0] code,
    output logic       clock_out,
    output real        vctrl_v,
    output real        delay_s
);

    localparam integer CHARGE_STEPS = 8;

    real gate_drive, conductance_v;

    // Solve 2 q + ln q = drive for the inversion charge q
    // Newton's method on ln q from a start above the root falls monotonically onto it.
    // latskew/model.py takes the same start and number of steps.
    function automatic real inversion_charge(input real drive);
        real log_charge, twice;
        log_charge = (drive > 2.0) ? $ln(drive / 2.0) : drive;
        for (int step = 0; step < CHARGE_STEPS; step++) begin
            twice = 2.0 * $exp(log_charge);
            log_charge = log_charge - (twice + log_charge - drive) / (twice + 1.0);
        end
        return $exp(log_charge);
    endfunction

    // Tap of the resistor string that the tree passes to the trimmed gate
    assign vctrl_v = TAP_LOW_V + TAP_STEP_V * code;

    // Starved edge over the fixed and trimmed tail conductances, the trimmed one from weak to strong inversion
    always @* begin
        gate_drive = (vctrl_v - THRESHOLD_V) / (SLOPE_FACTOR * THERMAL_V);
        conductance_v = 2.0 * SLOPE_FACTOR * THERMAL_V * inversion_charge(gate_drive);
        delay_s = FIXED_S + STARVED_S / (1.0 + TRIM_PER_V * conductance_v);
    end

    // Pass both edges late by the delay
    always @(clock_in)
        clock_out <= #(delay_s * 1.0e9) clock_in;

endmodule
