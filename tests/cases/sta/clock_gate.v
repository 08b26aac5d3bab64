// A flop drives the enable of a clock gate whose gated clock runs a second flop.
module clock_gate (
    input  wire clk,
    input  wire d,
    output wire q
);

    wire enable;
    wire gated_clk;

    sky130_fd_sc_hd__dfxtp_1 enable_reg (
        .CLK(clk),
        .D(d),
        .Q(enable)
    );

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );

    sky130_fd_sc_hd__dfxtp_1 data_reg (
        .CLK(gated_clk),
        .D(d),
        .Q(q)
    );

endmodule
