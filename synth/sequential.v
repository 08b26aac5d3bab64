// An 8-bit counter with enable and asynchronous reset, a plain register, an enabled register and a transparent latch.
module sequential (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       load,
    input  wire [3:0] d,
    input  wire [3:0] latch_d,
    output reg  [7:0] count,
    output reg  [3:0] held,
    output reg  [3:0] loaded,
    output reg  [3:0] latched
);

    // COUNTER
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 8'd0;
        else if (en)
            count <= count + 8'd1;
    end

    // REGISTERS
    always @(posedge clk)
        held <= d;

    always @(posedge clk) begin
        if (load)
            loaded <= ~d;
    end

    // LATCH
    always @* begin
        if (clk)
            latched = latch_d;
    end

endmodule
