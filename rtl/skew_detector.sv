// Skew detector

module skew_detector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [7:0] even_first,
    input  logic signed [7:0] odd,
    input  logic signed [7:0] even_next,
    output logic        [5:0] code,
    output logic signed [28:0] sum,
    output logic              update
);

    localparam int unsigned TRIPLETS = 4096;
    localparam logic [5:0] CODE_RESET = 6'd32;
    localparam logic [5:0] CODE_MAX = 6'd63;

    logic [11:0] count;
    logic signed [7:0] even_first_q, odd_q, even_next_q;
    logic signed [8:0] difference;
    logic signed [16:0] product, product_q;
    logic signed [28:0] total;

    // odd times next even, minus first even times odd, with one multiplier
    assign difference = even_next_q - even_first_q;
    assign product = odd_q * difference;
    assign total = sum + product_q;

    // Register the samples and their product, then accumulate and step the code by the sign of the sum
    // Both stages start at zero, so the first sum after reset holds two zero triplets and 4094 others,
    // and every later sum 4096 triplets.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_first_q <= '0;
            odd_q <= '0;
            even_next_q <= '0;
            product_q <= '0;
            code <= CODE_RESET;
            sum <= '0;
            count <= '0;
            update <= 1'b0;
        end else begin
            even_first_q <= even_first;
            odd_q <= odd;
            even_next_q <= even_next;
            product_q <= product;
            count <= count + 12'd1;
            update <= (count == 12'(TRIPLETS - 1));
            if (count == 12'(TRIPLETS - 1)) begin
                sum <= '0;
                if (total > 0 && code != CODE_MAX)
                    code <= code + 6'd1;
                else if (total < 0 && code != 6'd0)
                    code <= code - 6'd1;
            end else begin
                sum <= total;
            end
        end
    end

endmodule
