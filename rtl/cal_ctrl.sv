`timescale 1ns/1ps

// Start-up calibration of the two comparators, run from the 4 MHz core clock.
// Two clock edges after por_n, en and bias_ok are all high, we enable the gated bias
// legs, wait 5 us, then raise cal while a successive-approximation search sets both
// 5-bit trim codes at 1 us a bit. Each trial bit is kept when at least two of four
// readings of raw, 0.5 to 0.875 us into its slot and 125 ns apart, read 1.
// Then cal falls, act rises 1 us later, and a reset drops act at once and en_b 1 us after.

module cal_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       por_n,
    input  logic       bias_ok,
    input  logic       raw_a,
    input  logic       raw_b,
    output logic       en_b,
    output logic       cal_a,
    output logic       cal_b,
    output logic [4:0] trim_a,
    output logic [4:0] trim_b,
    output logic       act,
    output logic       active
);

    localparam int BIAS_CLOCKS   = 20;
    localparam int BIT_CLOCKS    = 4;
    localparam int SEARCH_CLOCKS = 5 * BIT_CLOCKS;
    localparam int SETTLE_CLOCKS = 4;
    localparam int DROP_CLOCKS   = 5;
    localparam logic [4:0] MID_CODE = 5'b10000;

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        BIAS   = 3'd1,
        SEARCH = 3'd2,
        SETTLE = 3'd3,
        ACTIVE = 3'd4
    } state_t;

    // reset: asserted at once, released on the second clock edge
    logic       reset_request;
    logic [1:0] release_sync;
    logic       reset_n;

    assign reset_request = !(por_n && en && bias_ok);

    always_ff @(posedge clk or posedge reset_request) begin
        if (reset_request) release_sync <= 2'b00;
        else               release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // comparator outputs come from the rail domain, read on both clock edges
    // During the search the passive rail swings by up to a quarter of a volt in each half
    // cycle of the input, most of it within about 100 ns at each commutation of the bridge,
    // and a single reading of raw can hang on where in that swing it falls. Readings 125 ns
    // apart over 375 ns fall at four phases of the rail's 500 ns swing, so no one phase
    // decides a bit. Each reading is one flip-flop, which has half a clock or a whole one to
    // settle before the vote takes it.
    logic raw_a_pos, raw_b_pos, raw_a_neg, raw_b_neg;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            raw_a_pos <= 1'b0;
            raw_b_pos <= 1'b0;
        end else begin
            raw_a_pos <= raw_a;
            raw_b_pos <= raw_b;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            raw_a_neg <= 1'b0;
            raw_b_neg <= 1'b0;
        end else begin
            raw_a_neg <= raw_a;
            raw_b_neg <= raw_b;
        end
    end

    // sequence
    state_t     state, state_next;
    logic [4:0] timer, timer_next;
    logic       cal;

    always_comb begin
        state_next = state;
        timer_next = timer + 5'd1;
        case (state)
            IDLE: begin
                state_next = BIAS;
                timer_next = '0;
            end
            BIAS: begin
                if (timer >= 5'(BIAS_CLOCKS - 1)) begin
                    state_next = SEARCH;
                    timer_next = '0;
                end
            end
            SEARCH: begin
                if (timer == 5'(SEARCH_CLOCKS - 1)) begin
                    state_next = SETTLE;
                    timer_next = '0;
                end else if (timer > 5'(SEARCH_CLOCKS - 1)) begin
                    state_next = IDLE;
                    timer_next = '0;
                end
            end
            SETTLE: begin
                if (timer >= 5'(SETTLE_CLOCKS - 1)) begin
                    state_next = ACTIVE;
                    timer_next = '0;
                end
            end
            ACTIVE: timer_next = '0;
            default: begin
                state_next = IDLE;
                timer_next = '0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            cal   <= 1'b0;
            act   <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            cal   <= (state_next == SEARCH);
            act   <= (state_next == ACTIVE);
        end
    end

    assign cal_a  = cal;
    assign cal_b  = cal;
    assign active = act;

    // search steps
    logic       search_start, decide;
    logic [2:0] bit_index;

    assign search_start = (state == BIAS) && (state_next == SEARCH);
    assign decide       = (state == SEARCH) && (timer[1:0] == 2'(BIT_CLOCKS - 1))
                          && (state_next != IDLE);
    assign bit_index    = 3'd4 - timer[4:2];

    // votes: on the slot's third clock the readings of its second clock and of the falling
    // edge after it, on the decision clock those of the third clock and the falling edge
    // after that, 0.5 to 0.875 us after the trial code and cal change
    logic       collect;
    logic [1:0] votes_a, votes_b;
    logic [2:0] count_a, count_b;

    assign collect = (state == SEARCH) && (timer[1:0] == 2'(BIT_CLOCKS - 2));
    assign count_a = 3'(votes_a) + 3'(raw_a_pos) + 3'(raw_a_neg);
    assign count_b = 3'(votes_b) + 3'(raw_b_pos) + 3'(raw_b_neg);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            votes_a <= 2'd0;
            votes_b <= 2'd0;
        end else if (collect) begin
            votes_a <= 2'(raw_a_pos) + 2'(raw_a_neg);
            votes_b <= 2'(raw_b_pos) + 2'(raw_b_neg);
        end
    end

    // bias enable and trim codes
    // These registers are cleared only by bias_ok low, which holds from every power-up
    // until the bias settles. A reset by en or por_n leaves the codes alone and drops en_b
    // on the fifth clock edge, so en_b stays high while the clock is absent.
    // reset_n falls asynchronously here too, which can only delay drop_count by one clock.
    logic [2:0] drop_count;

    always_ff @(posedge clk or negedge bias_ok) begin
        if (!bias_ok) begin
            en_b       <= 1'b0;
            drop_count <= '0;
        end else if (reset_n) begin
            en_b       <= 1'b1;
            drop_count <= '0;
        end else if (en_b) begin
            if (drop_count >= 3'(DROP_CLOCKS - 1)) en_b <= 1'b0;
            drop_count <= drop_count + 3'd1;
        end
    end

    always_ff @(posedge clk or negedge bias_ok) begin
        if (!bias_ok) begin
            trim_a <= MID_CODE;
            trim_b <= MID_CODE;
        end else if (search_start) begin
            trim_a <= MID_CODE;
            trim_b <= MID_CODE;
        end else if (decide) begin
            trim_a[bit_index] <= (count_a >= 3'd2);
            trim_b[bit_index] <= (count_b >= 3'd2);
            if (bit_index != 3'd0) begin
                trim_a[bit_index - 3'd1] <= 1'b1;
                trim_b[bit_index - 3'd1] <= 1'b1;
            end
        end
    end

endmodule
