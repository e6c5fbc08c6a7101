// Fixed port order for d_cosim, which maps scalar ports to its brackets in declaration order
`timescale 1ns / 1ps

module kolvi_ctrl_events (
    input  wire clk,
    input  wire rst_n,
    input  wire range_sel,
    output wire range,
    output wire range_b,
    output wire int_rst,
    output wire int_rst_b,
    output wire ready
);

    kolvi_ctrl logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .range_sel(range_sel),
        .range(range),
        .range_b(range_b),
        .int_rst(int_rst),
        .int_rst_b(int_rst_b),
        .ready(ready)
    );

endmodule
