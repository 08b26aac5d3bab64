// A register clocked on the falling edge, which no cell of ours takes.
module negative_clock (
    input  wire clk,
    input  wire d,
    output reg  q
);

    always @(negedge clk)
        q <= d;

endmodule
