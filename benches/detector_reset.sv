// Skew detector reset testbench

`timescale 1ns / 1ps

module detector_reset;

    localparam integer CLOCKS = 5000;

    logic clk = 1'b0;
    logic rst_n;
    logic driven = 1'b0;
    logic signed [7:0] even_first, odd, even_next;
    logic [5:0] code;
    logic signed [28:0] sum;
    logic update;
    integer seed = 1;
    integer unknown = 0;

    skew_detector detector (.clk(clk), .rst_n(rst_n), .even_first(even_first), .odd(odd), .even_next(even_next),
                            .code(code), .sum(sum), .update(update));

    always #4 clk = ~clk;

    // New samples every clock once the inputs are driven
    always @(negedge clk) begin
        if (driven) begin
            even_first = 8'($random(seed));
            odd = 8'($random(seed));
            even_next = 8'($random(seed));
        end
    end

    // Add up the output bits that are X or Z
    task automatic check(input string where);
        logic [35:0] outputs;
        integer bits;
        outputs = {code, sum, update};
        bits = 0;
        for (int index = 0; index < 36; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                bits = bits + 1;
        if (bits > 0 && unknown == 0)
            $display("unknown: %0d output bits %s at %0t ps", bits, where, $time);
        unknown = unknown + bits;
    endtask

    initial begin
        // Assert reset with the inputs left unknown
        #1 rst_n = 1'b0;
        #0.5 check("just after reset, inputs unknown");
        repeat (3) begin
            @(negedge clk);
            check("in reset, inputs unknown");
        end

        // Drive the inputs, then release
        driven = 1'b1;
        @(negedge clk);
        #1 rst_n = 1'b1;
        repeat (CLOCKS) begin
            @(negedge clk);
            check("after release");
        end

        // Reset again in mid-count with the inputs driven
        #1 rst_n = 1'b0;
        #0.5 check("just after the second reset");
        @(negedge clk);
        check("in the second reset");
        #1 rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk);
            check("after the second release");
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
