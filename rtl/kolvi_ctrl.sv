// kolvi_ctrl: reset, range and ready control of the Kolvi filter
//
// The block empties the biquad's integrators whenever they would hold stale charge and tells the
// ADC when the output can be trusted. int_rst is asserted at once by rst_n and held until a pulse
// of PULSE_PERIODS clocks has run after the synchronised release, and every change of the
// synchronised range_sel starts the same pulse, with range switched in its middle. When int_rst
// releases, the count of the selected range runs, and ready rises at its end.

module kolvi_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_sel,
    output logic range,
    output logic range_b,
    output logic int_rst,
    output logic int_rst_b,
    output logic ready
);

    // Pulse and counts in clock periods. The counts come from rtl/ready_counts.py, which centres
    // ready in the 1 ms after the transistors' settling to 0.1% at the three corners.
    localparam int PULSE_PERIODS = 4;
    localparam int SWITCH_AT = 1;
    localparam int COUNT_1KHZ = 137;
    localparam int COUNT_250HZ = 453;
    localparam int TIMER_BITS = $clog2(COUNT_250HZ);

    typedef enum logic [1:0] {
        PULSE,
        COUNT,
        DONE
    } state_t;

    // reset synchroniser
    logic [1:0] reset_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    wire reset_n = reset_sync[1];

    // range_sel synchroniser
    // Both chains leave reset together, so at the release range_request already holds range_sel
    // and a release with range_sel high switches range inside the reset pulse itself.
    logic [1:0] range_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) range_sync <= 2'b00;
        else range_sync <= {range_sync[0], range_sel};

    wire range_request = range_sync[1];
    wire change = range_request != range;

    // pulse, count and ready
    state_t state;
    logic [TIMER_BITS-1:0] timer;

    wire [TIMER_BITS-1:0] count_last = range ? TIMER_BITS'(COUNT_250HZ - 1)
                                             : TIMER_BITS'(COUNT_1KHZ - 1);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= PULSE;
            timer <= '0;
            int_rst <= 1'b1;
            range <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)
                PULSE: begin
                    if (timer == TIMER_BITS'(SWITCH_AT)) range <= range_request;

                    // A request that arrives after the switch restarts the pulse, so the new
                    // range also switches with int_rst asserted on both sides.
                    if (change && timer > TIMER_BITS'(SWITCH_AT)) begin
                        timer <= '0;
                    end else if (timer == TIMER_BITS'(PULSE_PERIODS - 1)) begin
                        state <= COUNT;
                        timer <= '0;
                        int_rst <= 1'b0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: begin
                    if (change) begin
                        state <= PULSE;
                        timer <= '0;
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

    assign range_b = ~range;
    assign int_rst_b = ~int_rst;

endmodule
