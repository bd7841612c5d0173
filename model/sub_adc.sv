// Sub-ADC input, real-number model

`timescale 1ns / 1fs

module sub_adc #(
    parameter real LSB_V = 1.05 * 0.5 * 0.82 / 256.0,
    parameter real NOISE_LSB = 0.5,
    parameter integer SEED = 1
) (
    input  logic              sample,
    input  real               held_v,
    output logic signed [7:0] data
);

    integer seed = SEED;
    real level;

    // Quantize with Gaussian input noise, clipped to 8 bits
    always @(negedge sample) begin
        #0.1;
        level = held_v / LSB_V + NOISE_LSB * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (level > 127.0)
            data <= 8'sd127;
        else if (level < -128.0)
            data <= -8'sd128;
        else
            data <= 8'(integer'($floor(level + 0.5)));
    end

endmodule
