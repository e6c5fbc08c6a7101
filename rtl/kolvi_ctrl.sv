// kolvi_ctrl: reset, range, filter clock and ready control of the Kolvi filter
//
// The block empties the biquad's integrators whenever they would hold stale charge, clocks the
// filter from clk or from clk divided by ten, and tells the ADC when the output can be trusted.
// int_rst is asserted at once by rst_n, and the synchronised release or a change of the synchronised
// range starts a pulse in which bank1 and slow take the new range, clk_filter moves to the other
// source without a glitch if the range needs it, and four whole periods of the new clk_filter run.
// When int_rst releases, the count of the selected range runs, and ready rises at its end.

module kolvi_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_sel1,
    input  logic range_sel0,
    output logic clk_filter,
    output logic bank1,
    output logic bank1_b,
    output logic slow,
    output logic slow_b,
    output logic int_rst,
    output logic int_rst_b,
    output logic ready
);

    // Counts in clock periods. The counts come from rtl/ready_counts.py, which centres ready in the
    // 1 ms after the transistors' settling to 0.1% at the three corners.
    localparam int HOLD_PERIODS = 4;
    localparam int HALF_DIVIDE = 5;
    localparam int COUNT_1KHZ = 137;
    localparam int COUNT_250HZ = 453;
    localparam int COUNT_100HZ = 1084;
    localparam int TIMER_BITS = $clog2(COUNT_100HZ);

    typedef enum logic [1:0] {
        APPLY,
        HOLD,
        COUNT,
        DONE
    } state_t;

    // reset synchroniser
    logic [1:0] reset_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    wire reset_n = reset_sync[1];

    // range pin synchronisers
    // All three chains leave reset together, so at the release the requested range is already there.
    logic [1:0] sel1_sync, sel0_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sel1_sync <= 2'b00;
            sel0_sync <= 2'b00;
        end else begin
            sel1_sync <= {sel1_sync[0], range_sel1};
            sel0_sync <= {sel0_sync[0], range_sel0};
        end

    // range_sel0 is ignored while range_sel1 is high
    wire request_slow = sel1_sync[1];
    wire request_bank1 = !sel1_sync[1] && sel0_sync[1];
    wire change = {request_slow, request_bank1} != {slow, bank1};

    // filter clock source
    // fast_enable and divider_run encode three states: clk passes (10), gap of one period (00) and
    // divider running (01). The divider starts with a whole low phase and stops only at the end of
    // one, so clk_filter is low from both sources for at least five periods at every switch.
    logic fast_enable;
    logic divider_run;
    logic [2:0] phase;
    logic divided;

    wire divided_edge = phase == 3'(HALF_DIVIDE - 1);
    wire fast_rise = fast_enable;
    wire divided_rise = divider_run && divided_edge && !divided && slow;

    // rst_n falling may cut a high phase of the divided clock short, and clk may pass the gate
    // less than a phase after the cut. int_rst is asserted by then.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            fast_enable <= 1'b1;
            divider_run <= 1'b0;
            phase <= '0;
            divided <= 1'b0;
        end else if (fast_enable) begin
            if (slow) fast_enable <= 1'b0;
        end else if (!divider_run) begin
            if (slow) divider_run <= 1'b1;
            else fast_enable <= 1'b1;
        end else if (!divided_edge) begin
            phase <= phase + 1'b1;
        end else begin
            phase <= '0;
            if (divided || slow) begin
                divided <= !divided;
            end else begin
                divider_run <= 1'b0;
                fast_enable <= 1'b1;
            end
        end

    // clock gate
    // Synthesis takes the kit's integrated clock gate, whose Liberty times fast_enable against clk
    // at the cell. Its latch is open only while clk is low, so every pulse of clk that passes is
    // whole, and the RTL models the same latch and AND.
    logic clk_passed;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(fast_enable),
        .GCLK(clk_passed)
    );
`else
    logic gate_open;

    always_latch
        if (!clk) gate_open = fast_enable;

    assign clk_passed = clk && gate_open;
`endif

    // Both sources are low whenever the other one starts or stops, so an OR gate joins them.
    assign clk_filter = clk_passed || divided;

    // pulse, count and ready
    state_t state;
    logic [TIMER_BITS-1:0] timer;

    wire [TIMER_BITS-1:0] count_last = slow  ? TIMER_BITS'(COUNT_100HZ - 1) :
                                       bank1 ? TIMER_BITS'(COUNT_250HZ - 1) :
                                               TIMER_BITS'(COUNT_1KHZ - 1);

    // The hold counts rising edges of clk_filter from the source of the applied range, the edge of
    // the apply included, and releases int_rst on the fifth, after four whole periods.
    wire new_rise = request_slow ? divided_rise : fast_rise;
    wire hold_rise = slow ? divided_rise : fast_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= APPLY;
            timer <= '0;
            int_rst <= 1'b1;
            bank1 <= 1'b0;
            slow <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)
                APPLY: begin
                    state <= HOLD;
                    bank1 <= request_bank1;
                    slow <= request_slow;
                    timer <= TIMER_BITS'(new_rise);
                end

                HOLD: begin
                    // A request that arrives in the hold applies on the next edge and restarts
                    // the hold, so the new range also switches with int_rst asserted.
                    if (change) begin
                        state <= APPLY;
                    end else if (hold_rise) begin
                        if (timer == TIMER_BITS'(HOLD_PERIODS)) begin
                            state <= COUNT;
                            timer <= '0;
                            int_rst <= 1'b0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end
                end

                default: begin
                    if (change) begin
                        state <= APPLY;
                        int_rst <= 1'b1;
                        ready <= 1'b0;
                    end else if (state == COUNT) begin
                        if (timer == count_last) begin
                            state <= DONE;
                            ready <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end
                end
            endcase
        end

    assign bank1_b = ~bank1;
    assign slow_b = ~slow;
    assign int_rst_b = ~int_rst;

endmodule

