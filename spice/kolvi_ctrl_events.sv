// Fixed port order for d_cosim, which maps scalar ports to its brackets in declaration order
`timescale 1ns / 1ps

module kolvi_ctrl_events (
    input  wire clk,
    input  wire rst_n,
    input  wire range_sel1,
    input  wire range_sel0,
    output wire clk_filter,
    output wire bank1,
    output wire bank1_b,
    output wire slow,
    output wire slow_b,
    output wire int_rst,
    output wire int_rst_b,
    output wire ready
);

    kolvi_ctrl logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .range_sel1(range_sel1),
        .range_sel0(range_sel0),
        .clk_filter(clk_filter),
        .bank1(bank1),
        .bank1_b(bank1_b),
        .slow(slow),
        .slow_b(slow_b),
        .int_rst(int_rst),
        .int_rst_b(int_rst_b),
        .ready(ready)
    );

endmodule
