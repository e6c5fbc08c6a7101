// Self-checking testbench of kolvi_ctrl against its reference model
`timescale 1ns / 1ps

module kolvi_ctrl_tb;

    localparam real PERIOD = 15625.0;
    localparam int SEED = 20261225;
    localparam int RANDOM_EVENTS = 400;

    // time allowed for the reset to reach the outputs in a netlist with cell delays
    localparam real SETTLE = 100.0;

    logic clk = 0;
    logic rst_n = 0;
    logic range_sel = 0;

    logic range, range_b, int_rst, int_rst_b, ready;
    logic model_range, model_range_b, model_int_rst, model_int_rst_b, model_ready;

    int failures = 0;
    integer seed = SEED;

    // scenarios seen
    int releases_high = 0;
    int changes_in_pulse = 0;
    int changes_in_count = 0;
    int changes_when_ready = 0;
    int resets_while_running = 0;
    int ready_rises [2] = '{0, 0};

    kolvi_ctrl dut (
        .clk, .rst_n, .range_sel,
        .range, .range_b, .int_rst, .int_rst_b, .ready
    );

    kolvi_ctrl_model model (
        .clk, .rst_n, .range_sel,
        .range(model_range), .range_b(model_range_b), .int_rst(model_int_rst),
        .int_rst_b(model_int_rst_b), .ready(model_ready)
    );

    always #(PERIOD / 2) clk = !clk;

    // comparison in the middle of every period
    always @(negedge clk) compare("clock");

    task automatic compare(string where);
        if ({range, range_b, int_rst, int_rst_b, ready} !==
            {model_range, model_range_b, model_int_rst, model_int_rst_b, model_ready}) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t ns (%s): range %b%b int_rst %b%b ready %b, model %b%b %b%b %b",
                         $realtime, where, range, range_b, int_rst, int_rst_b, ready, model_range,
                         model_range_b, model_int_rst, model_int_rst_b, model_ready);
        end
    endtask

    // rules that hold whatever the model says
    logic last_range = 0;
    logic last_int_rst = 1;
    bit reset_seen = 0;

    // reset assertion clears range and asserts int_rst together, which the rules allow
    always @(negedge rst_n) reset_seen = 1;

    always @(negedge clk) begin
        if (range !== last_range && int_rst !== 1'b1) begin
            failures++;
            $display("range moved with int_rst low at %0t ns", $realtime);
        end
        if (last_int_rst === 1'b0 && int_rst === 1'b1 && range !== last_range && !reset_seen) begin
            failures++;
            $display("range moved at the start of the pulse at %0t ns", $realtime);
        end
        if (ready === 1'b1 && int_rst !== 1'b0) begin
            failures++;
            $display("ready high with int_rst asserted at %0t ns", $realtime);
        end
        last_range = range;
        last_int_rst = int_rst;
        reset_seen = 0;
    end

    // ready rises exactly one count after int_rst releases
    int since_release = -1;

    always @(negedge clk) begin
        if (int_rst !== 1'b0) since_release = -1;
        else since_release++;
    end

    // ready rises on the clock edge that ends the count, before the falling edge that would make
    // since_release equal to it, so it is judged at the rise itself: an rst_n pulse in the next
    // half period must not change the reading.
    always @(posedge ready) begin
        ready_rises[range]++;
        if (since_release + 1 != (range ? model.COUNT_250HZ : model.COUNT_1KHZ)) begin
            failures++;
            $display("ready rose %0d periods after the release in range %b at %0t ns",
                     since_release + 1, range, $realtime);
        end
    end

    // stimulus helpers: inputs move a random time away from the rising edge
    task automatic wait_periods(int periods);
        repeat (periods) @(posedge clk);
        #(PERIOD * (0.05 + 0.9 * ($urandom(seed) % 1000) / 1000.0));
    endtask

    task automatic pulse_reset(int periods);
        rst_n = 0;
        #(SETTLE) compare("reset");
        wait_periods(periods);
        rst_n = 1;
    endtask

    task automatic set_range(logic value);
        if (value != range_sel) begin
            if (!rst_n) ;
            else if (int_rst) changes_in_pulse++;
            else if (!ready) changes_in_count++;
            else changes_when_ready++;
        end
        range_sel = value;
    endtask

    // directed, then seeded random sequences
    initial begin
        int choice;

        // release with range_sel low, settle in 1 kHz
        wait_periods(5);
        rst_n = 1;
        wait_periods(150);

        // change to 250 Hz and back, each to ready
        set_range(1);
        wait_periods(460);
        set_range(0);
        wait_periods(150);

        // release with range_sel already high
        pulse_reset(3);
        releases_high++;
        set_range(1);
        rst_n = 0;
        wait_periods(3);
        rst_n = 1;
        wait_periods(460);

        // change during the pulse, at each of its periods
        for (int offset = 0; offset < 8; offset++) begin
            set_range(0);
            wait_periods(offset);
            set_range(1);
            wait_periods(460);
        end

        // change during the count, early and late
        set_range(0);
        wait_periods(20);
        set_range(1);
        wait_periods(440);
        set_range(0);
        wait_periods(460);

        // rst_n pulse while counting and while ready
        set_range(1);
        wait_periods(100);
        resets_while_running++;
        pulse_reset(1);
        wait_periods(460);
        resets_while_running++;
        pulse_reset(2);
        wait_periods(460);

        // one-period glitch on range_sel
        set_range(0);
        wait_periods(1);
        set_range(1);
        wait_periods(460);

        // seeded random sequences
        for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
            choice = $urandom(seed) % 10;
            if (choice < 6) set_range(!range_sel);
            else if (choice < 8) begin
                if (rst_n && !int_rst) resets_while_running++;
                if (range_sel) releases_high++;
                pulse_reset(1 + $urandom(seed) % 4);
            end else begin
                rst_n = 0;
                #(SETTLE) compare("reset");
                set_range($urandom(seed) % 2);
                if (range_sel) releases_high++;
                wait_periods($urandom(seed) % 3);
                rst_n = 1;
            end
            case ($urandom(seed) % 4)
                0: wait_periods($urandom(seed) % 6);
                1: wait_periods($urandom(seed) % 140);
                2: wait_periods($urandom(seed) % 460);
                default: wait_periods(460);
            endcase
        end

        // every scenario must have run
        if (releases_high == 0 || changes_in_pulse == 0 || changes_in_count == 0 ||
            changes_when_ready == 0 || resets_while_running == 0 || ready_rises[0] == 0 ||
            ready_rises[1] == 0) begin
            failures++;
            $display("a scenario never ran");
        end

        $display("releases with range_sel high %0d, changes in the pulse %0d, in the count %0d, when ready %0d",
                 releases_high, changes_in_pulse, changes_in_count, changes_when_ready);
        $display("rst_n pulses while running %0d, ready rises at 1 kHz %0d, at 250 Hz %0d",
                 resets_while_running, ready_rises[0], ready_rises[1]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
