// Reset test of kolvi_ctrl: no output may be x or z once rst_n has been asserted
`timescale 1ns / 1ps

module kolvi_ctrl_reset_tb;

    localparam real PERIOD = 15625.0;
    localparam int SEED = 7;
    localparam int PERIODS = 4000;

    logic clk = 0;
    logic rst_n;
    logic range_sel;
    logic run_clock = 0;

    logic range, range_b, int_rst, int_rst_b, ready;

    int unknown_outputs = 0;
    integer seed = SEED;

    kolvi_ctrl dut (
        .clk, .rst_n, .range_sel,
        .range, .range_b, .int_rst, .int_rst_b, .ready
    );

    always #(PERIOD / 2) if (run_clock) clk = !clk;

    task automatic check();
        logic [4:0] outputs;
        outputs = {range, range_b, int_rst, int_rst_b, ready};
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index])) unknown_outputs++;
    endtask

    initial begin
        // every register starts unknown and range_sel floats
        range_sel = 1'bz;
        #100 rst_n = 0;

        // reset without a clock
        #100 check();

        // clock running in reset
        run_clock = 1;
        repeat (3) @(negedge clk) check();

        range_sel = 1;
        @(negedge clk) rst_n = 1;

        // random range changes after the release
        for (int period = 0; period < PERIODS; period++) begin
            @(negedge clk) check();
            if ($urandom(seed) % 200 == 0) range_sel = !range_sel;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
