// Reset test of kolvi_ctrl: no output may be x or z once rst_n has been asserted
`timescale 1ns / 1ps

module kolvi_ctrl_reset_tb;

    localparam real PERIOD = 15625.0;
    localparam int SEED = 7;
    localparam int PERIODS = 6000;

    logic clk = 0;
    logic rst_n;
    logic range_sel1, range_sel0;
    logic run_clock = 0;

    logic clk_filter, bank1, bank1_b, slow, slow_b, int_rst, int_rst_b, ready;

    int unknown_outputs = 0;
    int codes_seen [4] = '{0, 0, 0, 0};
    integer seed = SEED;

    kolvi_ctrl dut (
        .clk, .rst_n, .range_sel1, .range_sel0,
        .clk_filter, .bank1, .bank1_b, .slow, .slow_b, .int_rst, .int_rst_b, .ready
    );

    always #(PERIOD / 2) if (run_clock) clk = !clk;

    task automatic check();
        logic [7:0] outputs;
        outputs = {clk_filter, bank1, bank1_b, slow, slow_b, int_rst, int_rst_b, ready};
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index])) unknown_outputs++;
    endtask

    initial begin
        // every register starts unknown and the range pins float
        range_sel1 = 1'bz;
        range_sel0 = 1'bz;
        #100 rst_n = 0;

        // reset without a clock
        #100 check();

        // clock running in reset, checked in both of its phases
        run_clock = 1;
        repeat (3) begin
            @(posedge clk) #(PERIOD / 4) check();
            @(negedge clk) #(PERIOD / 4) check();
        end

        // every code at the release, then random changes and resets, with and without a clock
        for (int release_index = 0; release_index < 8; release_index++) begin
            {range_sel1, range_sel0} = release_index % 4;
            @(negedge clk) rst_n = 1;
            for (int period = 0; period < PERIODS / 8; period++) begin
                @(posedge clk) #(PERIOD / 4) check();
                @(negedge clk) #(PERIOD / 4) check();
                codes_seen[{range_sel1, range_sel0}]++;
                if ($urandom(seed) % 100 == 0) {range_sel1, range_sel0} = $urandom(seed) % 4;
            end
            rst_n = 0;
            if (release_index % 2) begin
                run_clock = 0;
                #(3 * PERIOD) check();
                run_clock = 1;
            end
        end

        foreach (codes_seen[code])
            if (codes_seen[code] == 0) begin
                $display("code %0d never ran", code);
                unknown_outputs++;
            end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
