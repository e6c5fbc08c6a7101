// Cycle-level reference of kolvi_ctrl, written from its description rather than its RTL

module kolvi_ctrl_model #(
    parameter int PULSE_PERIODS = 4,
    parameter int SWITCH_DELAY = 2,
    parameter int COUNT_1KHZ = 137,
    parameter int COUNT_250HZ = 453
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_sel,
    output logic range,
    output logic range_b,
    output logic int_rst,
    output logic int_rst_b,
    output logic ready
);

    // two-flop delay lines
    bit released_1, released_2;
    bit request_1, request_2;

    // periods left until range switches (0: switched) and until int_rst releases
    int to_switch;
    int to_release;

    // periods since int_rst released
    int elapsed;

    task automatic start_pulse();
        int_rst = 1;
        ready = 0;
        to_switch = SWITCH_DELAY;
        to_release = PULSE_PERIODS;
    endtask

    task automatic clear();
        released_1 = 0;
        released_2 = 0;
        request_1 = 0;
        request_2 = 0;
        range = 0;
        start_pulse();
    endtask

    initial clear();

    always @(negedge rst_n) clear();

    always @(posedge clk) begin
        if (rst_n) begin
            if (released_2) step(request_2);
            released_2 = released_1;
            released_1 = 1;
            request_2 = request_1;
            request_1 = range_sel;
        end
    end

    task automatic step(bit request);
        if (int_rst) begin
            if (to_switch > 0) begin
                to_switch--;
                if (to_switch == 0) range = request;
                to_release--;
            end else if (request != range) begin
                to_switch = SWITCH_DELAY;
                to_release = PULSE_PERIODS;
            end else begin
                to_release--;
            end
            if (to_release == 0) begin
                int_rst = 0;
                elapsed = 0;
            end
        end else if (request != range) begin
            start_pulse();
        end else if (!ready) begin
            elapsed++;
            if (elapsed == (range ? COUNT_250HZ : COUNT_1KHZ)) ready = 1;
        end
    endtask

    assign range_b = !range;
    assign int_rst_b = !int_rst;

endmodule
