// Track-and-hold channel, real-number model

`timescale 1ns / 1fs

module ti_channel #(
    parameter real GAIN = 0.82,
    parameter real OFFSET_V = 0.0,
    parameter real BANDWIDTH_HZ = 4.0e9,
    parameter real INSTANT_S = 0.0
) (
    input  logic sample,
    input  real  amplitude_v,
    input  real  frequency_hz,
    input  real  phase_rad,
    output real  held_v
);

    localparam real PI = 3.14159265358979323846;

    real lag_rad;
    real magnitude;
    real instant_s;

    // Hold the tone through a first-order track bandwidth, taken at the falling edge plus the instant
    always @(negedge sample) begin
        lag_rad = $atan(frequency_hz / BANDWIDTH_HZ);
        magnitude = 1.0 / $sqrt(1.0 + (frequency_hz / BANDWIDTH_HZ) ** 2);
        instant_s = $realtime * 1.0e-9 + INSTANT_S;
        held_v = OFFSET_V + GAIN * magnitude * amplitude_v * $sin(2.0 * PI * frequency_hz * instant_s + phase_rad - lag_rad);
    end

endmodule
