// Self-checking testbench of kolvi_ctrl against its reference model
`timescale 1ns / 1ps

module kolvi_ctrl_tb;

    localparam real PERIOD = 15625.0;
    localparam int SEED = 20261225;
    localparam int RANDOM_EVENTS = 400;
    localparam int HALF_DIVIDE = 5;

    // time allowed for the reset to reach the outputs in a netlist with cell delays
    localparam real SETTLE = 100.0;

    // error allowed on a measured phase of clk_filter, for the cell delays on its two paths
    localparam real PHASE_TOLERANCE = 20.0;

    localparam real FAST_PHASE = PERIOD / 2;
    localparam real DIVIDED_PHASE = PERIOD * HALF_DIVIDE;

    // ranges: 0 is 1 kHz, 1 is 250 Hz, 2 is 100 Hz
    localparam int RANGES = 3;

    logic clk = 0;
    logic rst_n = 1;
    logic range_sel1 = 0;
    logic range_sel0 = 0;

    logic clk_filter, bank1, bank1_b, slow, slow_b, int_rst, int_rst_b, ready;
    logic model_bank1, model_bank1_b, model_slow, model_slow_b, model_int_rst, model_int_rst_b;
    logic model_ready, filter_high, filter_low, filter_divided;

    int failures = 0;
    integer seed = SEED;

    // scenarios seen
    int range_changes [RANGES][RANGES];
    int releases [RANGES];
    int ready_rises [RANGES];
    int steady_periods [RANGES];
    int pins_apart = 0;
    int changes_in_pulse = 0;
    int changes_in_count = 0;
    int changes_when_ready = 0;
    int resets_while_running = 0;
    int resets_in_change = 0;
    int resets_cutting_divided = 0;
    int switches_to_divided = 0;
    int switches_to_clk = 0;

    kolvi_ctrl dut (
        .clk, .rst_n, .range_sel1, .range_sel0,
        .clk_filter, .bank1, .bank1_b, .slow, .slow_b, .int_rst, .int_rst_b, .ready
    );

    kolvi_ctrl_model model (
        .clk, .rst_n, .range_sel1, .range_sel0,
        .bank1(model_bank1), .bank1_b(model_bank1_b), .slow(model_slow), .slow_b(model_slow_b),
        .int_rst(model_int_rst), .int_rst_b(model_int_rst_b), .ready(model_ready),
        .filter_high, .filter_low, .filter_divided
    );

    always #(PERIOD / 2) clk = !clk;

    function automatic int range_of(logic bank1_now, logic slow_now);
        return slow_now ? 2 : bank1_now ? 1 : 0;
    endfunction

    function automatic int code_range(logic [1:0] code);
        return code[1] ? 2 : code[0] ? 1 : 0;
    endfunction

    function automatic int count_of(int range);
        return range == 2 ? model.COUNT_100HZ : range == 1 ? model.COUNT_250HZ : model.COUNT_1KHZ;
    endfunction

    function automatic bit near(realtime value, realtime target);
        return value > target - PHASE_TOLERANCE && value < target + PHASE_TOLERANCE;
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= 30) $display("%0t ns: %s", $realtime, message);
    endtask

    // Comparisons wait for the first reset and skip the SETTLE after every move of rst_n, which the
    // netlist takes a few cell delays to follow.
    bit started = 0;
    realtime reset_moved = 0;

    always @(rst_n) reset_moved = $realtime;

    initial begin
        #10 rst_n = 0;
        #(SETTLE) started = 1;
    end

    function automatic bit comparing();
        return started && $realtime - reset_moved >= SETTLE;
    endfunction

    // outputs in the middle of every period
    always @(negedge clk) if (comparing()) compare_outputs();

    task automatic compare_outputs();
        if ({bank1, bank1_b, slow, slow_b, int_rst, int_rst_b, ready} !==
            {model_bank1, model_bank1_b, model_slow, model_slow_b, model_int_rst, model_int_rst_b,
             model_ready})
            fail($sformatf("bank1 %b%b slow %b%b int_rst %b%b ready %b, model %b%b %b%b %b%b %b",
                           bank1, bank1_b, slow, slow_b, int_rst, int_rst_b, ready, model_bank1,
                           model_bank1_b, model_slow, model_slow_b, model_int_rst,
                           model_int_rst_b, model_ready));
    endtask

    // clk_filter in the middle of each phase of clk
    always @(posedge clk) begin
        #(PERIOD / 4);
        if (comparing() && clk_filter !== filter_high)
            fail($sformatf("clk_filter %b with clk high, model %b", clk_filter, filter_high));
        #(PERIOD / 2);
        if (comparing() && clk_filter !== filter_low)
            fail($sformatf("clk_filter %b with clk low, model %b", clk_filter, filter_low));
    end

    // rules that hold whatever the model says
    int last_range = 0;
    logic last_int_rst = 1;
    bit reset_seen = 1;

    // reset assertion clears the range and asserts int_rst together, which the rules allow
    always @(negedge rst_n) reset_seen = 1;

    always @(negedge clk) begin
        int range;
        range = range_of(bank1, slow);
        if (comparing()) begin
            if (range != last_range && int_rst !== 1'b1)
                fail("bank1 or slow moved with int_rst low");
            if (last_int_rst === 1'b0 && int_rst === 1'b1 && range != last_range && !reset_seen)
                fail("bank1 or slow moved at the start of the pulse");
            if (ready === 1'b1 && int_rst !== 1'b0) fail("ready high with int_rst asserted");
            if (range != last_range && !reset_seen) range_changes[last_range][range]++;
        end
        last_range = range;
        last_int_rst = int_rst;
        reset_seen = !rst_n;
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
        int range;
        range = range_of(bank1, slow);
        ready_rises[range]++;
        if (since_release + 1 != count_of(range))
            fail($sformatf("ready rose %0d periods after the release in range %0d",
                           since_release + 1, range));
    end

    // clk_filter phases in real time
    // A high phase lasts a phase of clk or of the divided clock. A low phase is never shorter than
    // a phase of clk, nor than a phase of the divided clock next to a divided high phase. Phases
    // that rst_n touched are left out, and phases inside int_rst low give the period and duty of
    // the range.
    typedef enum {NO_KIND, FAST, DIVIDED} kind_t;

    realtime phase_start = 0;
    bit phase_in_reset = 1;
    bit phase_in_pulse = 1;
    realtime low_length = 0;
    bit low_valid = 0;
    bit low_in_pulse = 1;
    kind_t last_kind = NO_KIND;
    realtime measured_high [RANGES];
    realtime measured_low [RANGES];

    always @(negedge rst_n) phase_in_reset = 1;
    always @(posedge int_rst) phase_in_pulse = 1;

    always @(clk_filter) begin
        realtime length;
        kind_t kind;
        length = $realtime - phase_start;

        if (phase_in_reset || !started || $isunknown(clk_filter)) begin
            low_valid = 0;
            last_kind = NO_KIND;
        end else if (clk_filter === 1'b1) begin
            if (length < FAST_PHASE - PHASE_TOLERANCE)
                fail($sformatf("clk_filter low for %.1f ns", length));
            low_length = length;
            low_valid = 1;
            low_in_pulse = phase_in_pulse;
        end else begin
            kind = near(length, FAST_PHASE) ? FAST : near(length, DIVIDED_PHASE) ? DIVIDED : NO_KIND;
            if (kind == NO_KIND)
                fail($sformatf("clk_filter high for %.1f ns", length));

            if (low_valid && (kind == DIVIDED || last_kind == DIVIDED) &&
                low_length < DIVIDED_PHASE - PHASE_TOLERANCE)
                fail($sformatf("clk_filter low for %.1f ns next to the divided clock", low_length));

            if (kind == DIVIDED && last_kind == FAST) switches_to_divided++;
            if (kind == FAST && last_kind == DIVIDED) switches_to_clk++;

            if (low_valid && !low_in_pulse && !phase_in_pulse) steady(length, low_length);
            last_kind = kind;
        end

        phase_start = $realtime;
        phase_in_reset = !rst_n;
        phase_in_pulse = int_rst !== 1'b0;
    end

    task automatic steady(realtime high, realtime low);
        int range;
        realtime expected;
        range = range_of(bank1, slow);
        expected = slow ? DIVIDED_PHASE : FAST_PHASE;
        if (!near(high, expected) || !near(low, expected))
            fail($sformatf("clk_filter high %.1f ns and low %.1f ns in range %0d", high, low, range));
        steady_periods[range]++;
        measured_high[range] = high;
        measured_low[range] = low;
    endtask

    // stimulus helpers: inputs move a random time away from the rising edge
    task automatic wait_periods(int periods);
        repeat (periods) @(posedge clk);
        #(PERIOD * (0.05 + 0.9 * ($urandom(seed) % 1000) / 1000.0));
    endtask

    // where a change of the requested range falls
    task automatic note_request(int old_range, int new_range);
        if (!rst_n || old_range == new_range) ;
        else if (model_int_rst) changes_in_pulse++;
        else if (!model_ready) changes_in_count++;
        else changes_when_ready++;
    endtask

    // Both pins move together, or the first, then the second `apart` periods later.
    task automatic set_code(logic [1:0] code, int apart);
        logic [1:0] now;
        now = {range_sel1, range_sel0};
        if (apart > 0 && now[1] != code[1] && now[0] != code[0]) begin
            pins_apart++;
            if ($urandom(seed) % 2) begin
                range_sel1 = code[1];
                note_request(code_range(now), code_range({code[1], now[0]}));
                now = {code[1], now[0]};
            end else begin
                range_sel0 = code[0];
                note_request(code_range(now), code_range({now[1], code[0]}));
                now = {now[1], code[0]};
            end
            wait_periods(apart);
        end
        note_request(code_range(now), code_range(code));
        {range_sel1, range_sel0} = code;
    endtask

    // A pulse started by a code change, and not by a reset, is running.
    bit change_pulse = 0;

    always @(posedge model_int_rst) change_pulse = rst_n;

    task automatic assert_reset();
        if (rst_n) begin
            if (!model_int_rst) resets_while_running++;
            if (model_int_rst && change_pulse) resets_in_change++;
            if (model.divided) resets_cutting_divided++;
        end
        rst_n = 0;
    endtask

    task automatic release_reset();
        releases[code_range({range_sel1, range_sel0})]++;
        rst_n = 1;
    endtask

    task automatic pulse_reset(int periods);
        assert_reset();
        wait_periods(periods);
        release_reset();
    endtask

    // long enough for the pulse and the count of a range
    function automatic int to_ready(int range);
        return count_of(range) + (range == 2 ? 60 : 12);
    endfunction

    // directed, then seeded random sequences
    initial begin
        logic [1:0] code;
        int apart;

        // release into 1 kHz
        wait_periods(5);
        release_reset();
        wait_periods(to_ready(0));

        // every ordered pair of ranges, each to ready
        set_code(2'b01, 0);
        wait_periods(to_ready(1));
        set_code(2'b10, 0);
        wait_periods(to_ready(2));
        set_code(2'b00, 0);
        wait_periods(to_ready(0));
        set_code(2'b11, 0);
        wait_periods(to_ready(2));
        set_code(2'b01, 0);
        wait_periods(to_ready(1));
        set_code(2'b00, 0);
        wait_periods(to_ready(0));

        // the two pins caught on different edges
        set_code(2'b11, 1);
        wait_periods(to_ready(2));
        set_code(2'b00, 2);
        wait_periods(to_ready(0));
        set_code(2'b01, 0);
        wait_periods(to_ready(1));
        set_code(2'b10, 1);
        wait_periods(to_ready(2));
        set_code(2'b01, 3);
        wait_periods(to_ready(1));

        // releases with the code already set
        for (int range = 1; range < RANGES; range++) begin
            assert_reset();
            set_code(range == 1 ? 2'b01 : 2'b10, 0);
            wait_periods(3);
            release_reset();
            wait_periods(to_ready(range));
        end

        // a second change at each period of a pulse into 1 kHz, and through a switch to the divider
        for (int offset = 0; offset < 8; offset++) begin
            set_code(2'b00, 0);
            wait_periods(offset);
            set_code(2'b01, 0);
            wait_periods(to_ready(1));
        end
        for (int offset = 0; offset < 60; offset += 3) begin
            set_code(2'b10, 0);
            wait_periods(offset);
            set_code(offset % 2 ? 2'b00 : 2'b01, 0);
            wait_periods(to_ready(0));
        end
        for (int offset = 0; offset < 24; offset += 2) begin
            set_code(2'b11, 0);
            wait_periods(60);
            set_code(2'b00, 0);
            wait_periods(offset);
            set_code(2'b11, 0);
            wait_periods(to_ready(2));
        end

        // a change during the count, early and late
        set_code(2'b00, 0);
        wait_periods(20);
        set_code(2'b10, 0);
        wait_periods(1050);
        set_code(2'b01, 0);
        wait_periods(440);
        set_code(2'b00, 0);
        wait_periods(to_ready(0));

        // rst_n pulses while counting, while ready, and during a change into and out of the divider
        set_code(2'b01, 0);
        wait_periods(100);
        pulse_reset(1);
        wait_periods(to_ready(1));
        pulse_reset(2);
        wait_periods(to_ready(1));
        set_code(2'b10, 0);
        wait_periods(20);
        pulse_reset(1);
        wait_periods(to_ready(2));
        set_code(2'b00, 0);
        wait_periods(3);
        pulse_reset(2);
        set_code(2'b10, 0);
        wait_periods(to_ready(2));

        // one-period glitch on range_sel0
        set_code(2'b00, 0);
        wait_periods(to_ready(0));
        range_sel0 = 1;
        wait_periods(1);
        range_sel0 = 0;
        wait_periods(to_ready(1));

        // seeded random sequences
        for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
            code = $urandom(seed) % 4;
            apart = $urandom(seed) % 3 == 0 ? 1 + $urandom(seed) % 3 : 0;
            case ($urandom(seed) % 10)
                0, 1: pulse_reset(1 + $urandom(seed) % 4);
                2: begin
                    assert_reset();
                    set_code(code, 0);
                    wait_periods($urandom(seed) % 3);
                    release_reset();
                end
                default: set_code(code, apart);
            endcase
            case ($urandom(seed) % 5)
                0: wait_periods($urandom(seed) % 8);
                1: wait_periods($urandom(seed) % 60);
                2: wait_periods($urandom(seed) % 500);
                default: wait_periods(to_ready(code_range({range_sel1, range_sel0})));
            endcase
        end

        // every scenario must have run
        for (int from = 0; from < RANGES; from++)
            for (int to = 0; to < RANGES; to++)
                if (from != to && range_changes[from][to] == 0)
                    fail($sformatf("no change from range %0d to %0d", from, to));
        for (int range = 0; range < RANGES; range++)
            if (releases[range] == 0 || ready_rises[range] == 0 || steady_periods[range] == 0)
                fail($sformatf("range %0d lacks a release, a ready rise or a steady period", range));
        if (pins_apart == 0 || changes_in_pulse == 0 || changes_in_count == 0 ||
            changes_when_ready == 0 || resets_while_running == 0 || resets_in_change == 0 ||
            resets_cutting_divided == 0 || switches_to_divided == 0 || switches_to_clk == 0)
            fail("a scenario never ran");

        $display("range changes 0>1 %0d, 0>2 %0d, 1>0 %0d, 1>2 %0d, 2>0 %0d, 2>1 %0d",
                 range_changes[0][1], range_changes[0][2], range_changes[1][0],
                 range_changes[1][2], range_changes[2][0], range_changes[2][1]);
        $display("releases into 1 kHz %0d, 250 Hz %0d, 100 Hz %0d", releases[0], releases[1],
                 releases[2]);
        $display("ready rises at 1 kHz %0d, at 250 Hz %0d, at 100 Hz %0d", ready_rises[0],
                 ready_rises[1], ready_rises[2]);
        $display("pins apart %0d, changes in the pulse %0d, in the count %0d, when ready %0d",
                 pins_apart, changes_in_pulse, changes_in_count, changes_when_ready);
        $display("rst_n pulses while running %0d, during a change %0d, cutting the divided clock %0d",
                 resets_while_running, resets_in_change, resets_cutting_divided);
        $display("clk_filter switches to the divider %0d, to clk %0d", switches_to_divided,
                 switches_to_clk);
        for (int range = 0; range < RANGES; range++)
            $display("range %0d: %0d steady periods of clk_filter, last %.1f ns high and %.1f ns low",
                     range, steady_periods[range], measured_high[range], measured_low[range]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
