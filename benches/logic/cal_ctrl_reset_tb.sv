`timescale 1ns/1ps

// Reset test of cal_ctrl from unknown flip-flops: one design instance a case
module reset_case #(
    parameter LABEL = "case",
    parameter int KIND = 0,
    parameter logic EN_LEVEL = 1'b1,
    parameter logic CLOCK_ON = 1'b1,
    parameter logic CLOCK_LEVEL = 1'b0
) (
    output int   counted,
    output int   by_design,
    output logic done
);

    localparam int KIND_POWER_UP = 0;
    localparam int KIND_BIAS_OK  = 1;
    localparam int KIND_POR      = 2;
    localparam int KIND_EN       = 3;

    localparam real CLOCK_PERIOD = 250.0;

    // Inputs stay unknown until 1 ns, as they are while the core rail comes up.
    logic       clk, en, por_n, bias_ok;
    logic       raw_a, raw_b, raw_a_rail, raw_b_rail, cal_a_rail, cal_b_rail;
    logic       en_b, cal_a, cal_b, act, active;
    logic [4:0] trim_a, trim_b;
    real        vin_mv = -200.0;
    logic       clock_running = 1'b0;

    cal_ctrl dut (
        .clk(clk), .en(en), .por_n(por_n), .bias_ok(bias_ok), .raw_a(raw_a), .raw_b(raw_b),
        .en_b(en_b), .cal_a(cal_a), .cal_b(cal_b), .trim_a(trim_a), .trim_b(trim_b),
        .act(act), .active(active)
    );

    comparator_model comparator_a (
        .vin_mv(vin_mv), .cal(cal_a_rail), .biased(en_b), .code(trim_a), .raw(raw_a_rail)
    );
    comparator_model comparator_b (
        .vin_mv(vin_mv), .cal(cal_b_rail), .biased(en_b), .code(trim_b), .raw(raw_b_rail)
    );

    signal_delay #(.RISE_NS(35.0), .FALL_NS(45.0)) shift_up_a   (.in(cal_a),      .out(cal_a_rail));
    signal_delay #(.RISE_NS(35.0), .FALL_NS(45.0)) shift_up_b   (.in(cal_b),      .out(cal_b_rail));
    signal_delay #(.RISE_NS(45.0), .FALL_NS(30.0)) shift_down_a (.in(raw_a_rail), .out(raw_a));
    signal_delay #(.RISE_NS(40.0), .FALL_NS(35.0)) shift_down_b (.in(raw_b_rail), .out(raw_b));

    initial begin
        #2;
        forever begin
            #(CLOCK_PERIOD / 2.0);
            if (clock_running) clk = ~clk;
        end
    end

    // unknown output bits, counted and named
    task automatic tally(input string moment, output int unknown);
        logic [14:0] outputs;
        string names [0:14];
        string found;

        outputs = {en_b, cal_a, cal_b, trim_a, trim_b, act, active};
        names = '{"active", "act", "trim_b[0]", "trim_b[1]", "trim_b[2]", "trim_b[3]", "trim_b[4]",
                  "trim_a[0]", "trim_a[1]", "trim_a[2]", "trim_a[3]", "trim_a[4]", "cal_b", "cal_a", "en_b"};
        unknown = 0;
        found = "";
        for (int i = 14; i >= 0; i--) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                found = {found, " ", names[i]};
            end
        end
        if (unknown == 0) $display("%s, %s: no unknown output", LABEL, moment);
        else $display("%s, %s: %0d unknown output bits:%s", LABEL, moment, unknown, found);
    endtask

    task automatic set_source(input int source, input logic level);
        case (source)
            KIND_BIAS_OK: bias_ok = level;
            KIND_POR:     por_n = level;
            default:      en = level;
        endcase
    endtask

    function automatic string source_name(input int source);
        case (source)
            KIND_BIAS_OK: return "bias_ok";
            KIND_POR:     return "por_n";
            default:      return "en";
        endcase
    endfunction

    initial begin
        int unknown;

        counted = 0;
        by_design = 0;
        done = 1'b0;

        #1;
        if (KIND == KIND_POWER_UP) begin
            por_n = 1'b0;
            bias_ok = 1'b0;
            en = EN_LEVEL;
        end else begin
            por_n = 1'b1;
            bias_ok = 1'b1;
            en = 1'b1;
            set_source(KIND, 1'b0);
        end
        #1;
        clk = CLOCK_LEVEL;
        clock_running = CLOCK_ON;
        #2000;

        // A reset by por_n or en alone keeps en_b and the codes, so from unknown flip-flops
        // they stay unknown until bias_ok falls, which it does at every power-up.
        if (KIND == KIND_POR || KIND == KIND_EN) begin
            tally($sformatf("%s alone from unknown flip-flops", source_name(KIND)), unknown);
            by_design += unknown;
            done = 1'b1;
        end else begin
            tally("reset", unknown);
            counted += unknown;

            // release in power-up order, then each source alone with and without the clock
            bias_ok = 1'b1;
            #1000;
            por_n = 1'b1;
            en = 1'b1;
            if (!CLOCK_ON) begin
                #10000;
                tally("released with no clock", unknown);
                counted += unknown;
                clock_running = 1'b1;
            end
            #20000;
            tally("after the first search", unknown);
            counted += unknown;

            for (int source = KIND_BIAS_OK; source <= KIND_EN; source++) begin
                set_source(source, 1'b0);
                #2000;
                tally($sformatf("%s alone", source_name(source)), unknown);
                counted += unknown;
                set_source(source, 1'b1);
                #20000;
            end

            for (int source = KIND_BIAS_OK; source <= KIND_EN; source++) begin
                @(negedge clk);
                #1;
                clock_running = 1'b0;
                set_source(source, 1'b0);
                #2000;
                tally($sformatf("%s alone with the clock stopped", source_name(source)), unknown);
                counted += unknown;
                set_source(source, 1'b1);
                #1000;
                clock_running = 1'b1;
                #20000;
            end
            done = 1'b1;
        end
    end

endmodule


module cal_ctrl_reset_tb;

    localparam int CASES = 10;

    int   counted [0:CASES-1];
    int   by_design [0:CASES-1];
    logic done [0:CASES-1];

    // power-up: por_n and bias_ok low, en at either level, clock running or held
    reset_case #(.LABEL("power-up, en high, clock running"), .KIND(0), .EN_LEVEL(1'b1), .CLOCK_ON(1'b1))
        power_up_0 (.counted(counted[0]), .by_design(by_design[0]), .done(done[0]));
    reset_case #(.LABEL("power-up, en low, clock running"), .KIND(0), .EN_LEVEL(1'b0), .CLOCK_ON(1'b1))
        power_up_1 (.counted(counted[1]), .by_design(by_design[1]), .done(done[1]));
    reset_case #(.LABEL("power-up, en high, clock held low"), .KIND(0), .EN_LEVEL(1'b1), .CLOCK_ON(1'b0), .CLOCK_LEVEL(1'b0))
        power_up_2 (.counted(counted[2]), .by_design(by_design[2]), .done(done[2]));
    reset_case #(.LABEL("power-up, en low, clock held high"), .KIND(0), .EN_LEVEL(1'b0), .CLOCK_ON(1'b0), .CLOCK_LEVEL(1'b1))
        power_up_3 (.counted(counted[3]), .by_design(by_design[3]), .done(done[3]));

    // bias_ok alone clears every flip-flop
    reset_case #(.LABEL("bias_ok alone, clock running"), .KIND(1), .CLOCK_ON(1'b1))
        bias_only_0 (.counted(counted[4]), .by_design(by_design[4]), .done(done[4]));
    reset_case #(.LABEL("bias_ok alone, clock held low"), .KIND(1), .CLOCK_ON(1'b0))
        bias_only_1 (.counted(counted[5]), .by_design(by_design[5]), .done(done[5]));

    // por_n or en alone from unknown flip-flops, reported beside the figure
    reset_case #(.LABEL("por_n alone, clock running"), .KIND(2), .CLOCK_ON(1'b1))
        por_only_0 (.counted(counted[6]), .by_design(by_design[6]), .done(done[6]));
    reset_case #(.LABEL("por_n alone, clock held low"), .KIND(2), .CLOCK_ON(1'b0))
        por_only_1 (.counted(counted[7]), .by_design(by_design[7]), .done(done[7]));
    reset_case #(.LABEL("en alone, clock running"), .KIND(3), .CLOCK_ON(1'b1))
        en_only_0 (.counted(counted[8]), .by_design(by_design[8]), .done(done[8]));
    reset_case #(.LABEL("en alone, clock held low"), .KIND(3), .CLOCK_ON(1'b0))
        en_only_1 (.counted(counted[9]), .by_design(by_design[9]), .done(done[9]));

    initial begin
        int unknown, outside, finished;

        finished = 0;
        for (int step = 0; step < 5000 && finished < CASES; step++) begin
            #100;
            finished = 0;
            for (int i = 0; i < CASES; i++) if (done[i] === 1'b1) finished++;
        end

        // An unfinished case leaves the figure out, so the runner fails.
        if (finished < CASES) begin
            $display("check failed: %0d of %0d reset cases did not finish", CASES - finished, CASES);
            $finish(0);
        end

        unknown = 0;
        outside = 0;
        for (int i = 0; i < CASES; i++) begin
            unknown += counted[i];
            outside += by_design[i];
        end
        $display("outside the figure: %0d unknown output bits after por_n or en alone from unknown flip-flops", outside);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
