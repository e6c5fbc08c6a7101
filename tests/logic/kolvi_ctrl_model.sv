// Cycle-level reference of kolvi_ctrl, written from its description rather than its RTL

module kolvi_ctrl_model #(
    parameter int HOLD_PERIODS = 4,
    parameter int HALF_DIVIDE = 5,
    parameter int COUNT_1KHZ = 137,
    parameter int COUNT_250HZ = 453,
    parameter int COUNT_100HZ = 1084
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_sel1,
    input  logic range_sel0,
    output logic bank1,
    output logic bank1_b,
    output logic slow,
    output logic slow_b,
    output logic int_rst,
    output logic int_rst_b,
    output logic ready,
    // expected clk_filter while clk is high and while it is low, and whether it comes from the divider
    output logic filter_high,
    output logic filter_low,
    output logic filter_divided
);

    typedef enum {FROM_CLK, GAP, FROM_DIVIDER} source_t;

    // two-flop delay lines
    bit released_1, released_2;
    bit [1:0] code_1, code_2;

    // pulse: the code is taken in the period after it is seen, then whole filter periods are counted
    bit taking_code;
    int filter_rises;

    // periods since int_rst released
    int elapsed;

    // filter clock
    source_t source;
    bit passes_clk;
    bit divided;
    int held;

    function automatic int count_of(bit bank1_now, bit slow_now);
        return slow_now ? COUNT_100HZ : bank1_now ? COUNT_250HZ : COUNT_1KHZ;
    endfunction

    task automatic clear();
        released_1 = 0;
        released_2 = 0;
        code_1 = 0;
        code_2 = 0;
        bank1 = 0;
        slow = 0;
        int_rst = 1;
        ready = 0;
        taking_code = 1;
        source = FROM_CLK;
        divided = 0;
        held = 0;
    endtask

    initial begin
        passes_clk = 0;
        clear();
    end

    always @(negedge rst_n) clear();

    // The gate passes the pulse of an edge when clk was selected over the low phase before it, in
    // reset too.
    always @(posedge clk) begin
        bit clk_rise, divided_rise;
        clk_rise = source == FROM_CLK;
        passes_clk = clk_rise;
        if (rst_n) begin
            if (released_2) begin
                move_source(divided_rise);
                step(code_2, clk_rise, divided_rise);
            end
            released_2 = released_1;
            released_1 = 1;
            code_2 = code_1;
            code_1 = {range_sel1, range_sel0};
        end
    end

    // The divider holds each level for HALF_DIVIDE periods. It starts one period after the gate
    // closes with a whole low phase, and hands back to clk only at the end of a whole low phase.
    task automatic move_source(output bit divided_rise);
        divided_rise = 0;
        case (source)
            FROM_CLK: if (slow) source = GAP;
            GAP: begin
                if (slow) source = FROM_DIVIDER;
                else source = FROM_CLK;
                held = 0;
            end
            default: begin
                held++;
                if (held == HALF_DIVIDE) begin
                    held = 0;
                    if (divided) begin
                        divided = 0;
                    end else if (slow) begin
                        divided = 1;
                        divided_rise = 1;
                    end else begin
                        source = FROM_CLK;
                    end
                end
            end
        endcase
    endtask

    task automatic step(bit [1:0] code, bit clk_rise, bit divided_rise);
        bit want_bank1, want_slow, differs;
        want_slow = code[1];
        want_bank1 = code == 2'b01;
        differs = want_bank1 != bank1 || want_slow != slow;

        if (!int_rst) begin
            if (differs) begin
                int_rst = 1;
                ready = 0;
                taking_code = 1;
            end else if (!ready) begin
                elapsed++;
                if (elapsed == count_of(bank1, slow)) ready = 1;
            end
        end else if (taking_code) begin
            // rises are judged against the source of the new code
            taking_code = 0;
            filter_rises = (want_slow ? divided_rise : clk_rise) ? 1 : 0;
            bank1 = want_bank1;
            slow = want_slow;
        end else if (differs) begin
            taking_code = 1;
        end else if (slow ? divided_rise : clk_rise) begin
            // the rise that ends the fourth whole period releases int_rst
            filter_rises++;
            if (filter_rises == HOLD_PERIODS + 1) begin
                int_rst = 0;
                elapsed = 0;
            end
        end
    endtask

    assign bank1_b = !bank1;
    assign slow_b = !slow;
    assign int_rst_b = !int_rst;
    assign filter_high = passes_clk || divided;
    assign filter_low = divided;
    assign filter_divided = source == FROM_DIVIDER;

endmodule
