`timescale 1ns/1ps

// Self-checking testbench of cal_ctrl with two comparator models behind the level shifters
module cal_ctrl_tb;

    localparam real CLOCK_PERIOD = 250.0;
    localparam logic [4:0] MID_CODE = 5'b10000;
    localparam int RANDOM_SEARCHES = 160;
    localparam real WATCHDOG_NS = 20.0e6;

    localparam int SOURCE_EN   = 0;
    localparam int SOURCE_POR  = 1;
    localparam int SOURCE_BIAS = 2;

    localparam int STATE_IDLE   = 0;
    localparam int STATE_BIAS   = 1;
    localparam int STATE_SEARCH = 2;
    localparam int STATE_SETTLE = 3;
    localparam int STATE_ACTIVE = 4;

    localparam int SIGNAL_EN_B = 0;
    localparam int SIGNAL_CAL  = 1;
    localparam int SIGNAL_ACT  = 2;

    // design, comparators and level shifters
    logic       clk, en, por_n, bias_ok;
    logic       raw_a, raw_b, raw_a_rail, raw_b_rail, cal_a_rail, cal_b_rail;
    logic       en_b, cal_a, cal_b, act, active;
    logic [4:0] trim_a, trim_b;
    real        vin_a_mv, vin_b_mv;

    cal_ctrl dut (
        .clk(clk), .en(en), .por_n(por_n), .bias_ok(bias_ok), .raw_a(raw_a), .raw_b(raw_b),
        .en_b(en_b), .cal_a(cal_a), .cal_b(cal_b), .trim_a(trim_a), .trim_b(trim_b),
        .act(act), .active(active)
    );

    comparator_model comparator_a (
        .vin_mv(vin_a_mv), .cal(cal_a_rail), .biased(en_b), .code(trim_a), .raw(raw_a_rail)
    );
    comparator_model comparator_b (
        .vin_mv(vin_b_mv), .cal(cal_b_rail), .biased(en_b), .code(trim_b), .raw(raw_b_rail)
    );

    signal_delay #(.RISE_NS(35.0), .FALL_NS(45.0)) shift_up_a   (.in(cal_a),      .out(cal_a_rail));
    signal_delay #(.RISE_NS(35.0), .FALL_NS(45.0)) shift_up_b   (.in(cal_b),      .out(cal_b_rail));
    signal_delay #(.RISE_NS(45.0), .FALL_NS(30.0)) shift_down_a (.in(raw_a_rail), .out(raw_a));
    signal_delay #(.RISE_NS(40.0), .FALL_NS(35.0)) shift_down_b (.in(raw_b_rail), .out(raw_b));

    // pins against the rail, 1 MHz, while the bridge is passive
    initial begin
        vin_a_mv = 0.0;
        vin_b_mv = 0.0;
        forever begin
            #5;
            vin_a_mv =  800.0 * $sin(6.283185307 * $realtime / 1000.0) - 200.0;
            vin_b_mv = -800.0 * $sin(6.283185307 * $realtime / 1000.0) - 200.0;
        end
    end

    // 4 MHz clock that can stop at either level
    logic clock_running;

    initial begin
        clk = 1'b0;
        clock_running = 1'b0;
        forever begin
            #(CLOCK_PERIOD / 2.0);
            if (clock_running) clk = ~clk;
        end
    end

    // bookkeeping
    int      failures = 0;
    int      checks = 0;
    string   scenario = "start";
    logic    checking = 1'b0;
    realtime upset_time = -1.0e9;

    int      edge_count = 0;
    realtime edge_time = -1.0e9;
    realtime en_b_rise_time = -1.0e9, en_b_fall_time = -1.0e9;
    realtime cal_rise_time = -1.0e9, cal_fall_time = -1.0e9, act_rise_time = -1.0e9;
    realtime reset_assert_time = -1.0e9, reset_release_time = -1.0e9, bias_ok_fall_time = -1.0e9;
    realtime verified_search_time = -2.0e9;
    int      en_b_rise_edge = -1000, cal_rise_edge = -1000, cal_fall_edge = -1000;
    int      act_rise_edge = -1000, reset_assert_edge = -1000, release_edge = -1000;
    int      output_changes = 0;
    int      searches_verified = 0;
    bit      [4:0] visited = '0;

    logic reset_requested;
    assign reset_requested = !(por_n === 1'b1 && en === 1'b1 && bias_ok === 1'b1);

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("check failed: %s: %s, at %0.3f us", scenario, what, $realtime / 1000.0);
        end
    endtask

    // Icarus 13's $isunknown reports 1 for a concatenation of variables even when every bit is known.
    function automatic int unknown_bits(input logic [14:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 15; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(posedge clk) begin
        edge_count++;
        edge_time = $realtime;
    end

    always @(posedge reset_requested) begin
        reset_assert_time = $realtime;
        reset_assert_edge = edge_count;
    end

    always @(negedge reset_requested) begin
        reset_release_time = $realtime;
        release_edge = edge_count;
    end

    always @(negedge bias_ok) bias_ok_fall_time = $realtime;

    always @(en_b or cal_a or cal_b or trim_a or trim_b or act or active) output_changes++;

    always @(posedge clk) begin
        #1;
        if (dut.reset_n === 1'b1 && int'(dut.state) < 5) visited[int'(dut.state)] = 1'b1;
    end

    // invariants half a period apart
    always @(posedge clk or negedge clk) begin
        #2;
        if (checking) begin
            check(unknown_bits({en_b, cal_a, cal_b, trim_a, trim_b, act, active}) == 0, "an output is unknown");
            check(cal_a === cal_b, "cal_a and cal_b differ");
            check(act === active, "act and active differ");
            if (reset_requested) check(act === 1'b0 && cal_a === 1'b0, "act or cal high during a reset");
            if (bias_ok === 1'b0)
                check(en_b === 1'b0 && trim_a === MID_CODE && trim_b === MID_CODE,
                      "en_b high or a code not cleared while bias_ok is low");
            if (cal_a === 1'b1 || act === 1'b1) check(en_b === 1'b1, "cal or act high with the bias legs off");
            check(!(cal_a === 1'b1 && act === 1'b1), "cal and act high together");
        end
    end

    // act and cal fall at once on a reset
    always @(reset_requested) begin
        #1;
        if (checking && reset_requested)
            check(act === 1'b0 && active === 1'b0 && cal_a === 1'b0 && cal_b === 1'b0,
                  "act or cal still high 1 ns after the reset");
    end

    always @(negedge bias_ok) begin
        #1;
        if (checking)
            check(en_b === 1'b0 && trim_a === MID_CODE && trim_b === MID_CODE,
                  "en_b or a code not cleared 1 ns after bias_ok fell");
    end

    // en_b rises on a clock edge after the release, and falls 1 us after a reset or with bias_ok
    always @(posedge en_b) begin
        en_b_rise_time = $realtime;
        en_b_rise_edge = edge_count;
        if (checking && en_b === 1'b1) begin
            check(!reset_requested, "en_b rose during a reset");
            check($realtime == edge_time, "en_b rose off a clock edge");
            check(edge_count - release_edge >= 2, "en_b rose before the release was synchronised");
        end
    end

    always @(negedge en_b) begin
        en_b_fall_time = $realtime;
        if (checking && en_b === 1'b0 && bias_ok !== 1'b0) begin
            check(reset_requested, "en_b fell with no reset");
            check($realtime - reset_assert_time >= 1000.0,
                  $sformatf("en_b fell %0.1f ns after the reset, before 1 us", $realtime - reset_assert_time));
            check(edge_count - reset_assert_edge <= 5,
                  $sformatf("en_b fell on clock edge %0d after the reset, after the 5th", edge_count - reset_assert_edge));
        end
    end

    // codes move only in the search or with bias_ok
    always @(trim_a or trim_b) begin
        #0.5;
        if (checking)
            check(cal_a === 1'b1 || $realtime - cal_fall_time < 1.0 || bias_ok === 1'b0
                  || $realtime - bias_ok_fall_time < 1.0, "a code changed outside the search");
    end

    // each bit decided on the last clock of its slot from the comparator's answer to its trial code
    function automatic logic keeps(input real offset_mv, input real step_mv, input logic [4:0] code);
        return offset_mv + step_mv * (real'(code) - 16.5) < 0.0;
    endfunction

    task automatic watch_search();
        realtime started;
        logic [4:0] trial_a, trial_b, expected_a, expected_b;
        int bit_index;

        started = $realtime;
        #1;
        check(trim_a === MID_CODE && trim_b === MID_CODE, "the search did not start from code 10000");
        trial_a = MID_CODE;
        trial_b = MID_CODE;

        for (int slot = 0; slot < 5; slot++) begin
            bit_index = 4 - slot;
            for (int tick = 1; tick <= 4; tick++) begin
                @(posedge clk);
                #1;
                if (reset_assert_time > started || upset_time > started) return;

                if (tick < 4) begin
                    check(trim_a === trial_a && trim_b === trial_b,
                          $sformatf("a code changed on clock %0d of bit %0d's slot", tick, bit_index));
                    check(cal_a === 1'b1, $sformatf("cal fell on clock %0d of bit %0d's slot", tick, bit_index));
                end else begin
                    expected_a = trial_a;
                    expected_b = trial_b;
                    expected_a[bit_index] = keeps(comparator_a.offset_mv, comparator_a.step_mv, trial_a);
                    expected_b[bit_index] = keeps(comparator_b.offset_mv, comparator_b.step_mv, trial_b);
                    if (bit_index > 0) begin
                        expected_a[bit_index - 1] = 1'b1;
                        expected_b[bit_index - 1] = 1'b1;
                    end
                    check(trim_a === expected_a,
                          $sformatf("trim_a became %b at the end of bit %0d, expected %b", trim_a, bit_index, expected_a));
                    check(trim_b === expected_b,
                          $sformatf("trim_b became %b at the end of bit %0d, expected %b", trim_b, bit_index, expected_b));
                    trial_a = unknown_bits(15'(trim_a)) != 0 ? expected_a : trim_a;
                    trial_b = unknown_bits(15'(trim_b)) != 0 ? expected_b : trim_b;
                    if (slot < 4) check(cal_a === 1'b1, $sformatf("cal fell after bit %0d", bit_index));
                end
            end
        end

        check(cal_a === 1'b0, "cal still high after the fifth bit");
        verified_search_time = started;
        searches_verified++;
    endtask

    always @(posedge cal_a) begin
        if (cal_a === 1'b1) begin
            cal_rise_time = $realtime;
            cal_rise_edge = edge_count;
            if (checking) watch_search();
        end
    end

    always @(negedge cal_a) begin
        if (cal_a === 1'b0) begin
            cal_fall_time = $realtime;
            cal_fall_edge = edge_count;
        end
    end

    // no act without a whole search since the last reset
    always @(posedge act) begin
        if (act === 1'b1) begin
            act_rise_time = $realtime;
            act_rise_edge = edge_count;
            if (checking) begin
                check(!reset_requested, "act rose during a reset");
                check(cal_rise_time > reset_assert_time && cal_rise_time > reset_release_time,
                      "act rose with no search since the last reset");
                check(cal_fall_edge - cal_rise_edge == 20,
                      $sformatf("act rose after a search of %0d clocks, not 20", cal_fall_edge - cal_rise_edge));
                check(act_rise_edge - cal_fall_edge == 4,
                      $sformatf("act rose %0d clocks after cal fell, not 4", act_rise_edge - cal_fall_edge));
                check(en_b === 1'b1 && en_b_fall_time < en_b_rise_time && en_b_rise_edge <= cal_rise_edge - 20,
                      "act rose without the bias legs on for 5 us ahead of the search");
                check(cal_rise_edge - release_edge >= 22, "the search started less than 5 us after the release");
                check(verified_search_time == cal_rise_time, "act rose after a search whose bits were not all checked");
            end
        end
    end

    // stimulus helpers
    function automatic string source_name(input int source);
        case (source)
            SOURCE_EN:  return "en";
            SOURCE_POR: return "por_n";
            default:    return "bias_ok";
        endcase
    endfunction

    function automatic string state_name(input int state);
        case (state)
            STATE_IDLE:   return "IDLE";
            STATE_BIAS:   return "BIAS";
            STATE_SEARCH: return "SEARCH";
            STATE_SETTLE: return "SETTLE";
            default:      return "ACTIVE";
        endcase
    endfunction

    function automatic string level_name(input logic level);
        if (level) return "high";
        return "low";
    endfunction

    function automatic logic signal_now(input int which);
        case (which)
            SIGNAL_EN_B: return en_b;
            SIGNAL_CAL:  return cal_a;
            default:     return act;
        endcase
    endfunction

    task automatic assert_source(input int source);
        case (source)
            SOURCE_EN:  en = 1'b0;
            SOURCE_POR: por_n = 1'b0;
            default:    bias_ok = 1'b0;
        endcase
    endtask

    task automatic release_source(input int source);
        case (source)
            SOURCE_EN:  en = 1'b1;
            SOURCE_POR: por_n = 1'b1;
            default:    bias_ok = 1'b1;
        endcase
    endtask

    // Inputs change 37 ns after a falling clock edge to keep them clear of the sampling edge.
    task automatic off_edge();
        @(negedge clk);
        #37;
    endtask

    task automatic wait_for(input int which, input logic level, input int max_clocks, output logic reached);
        reached = 1'b0;
        for (int i = 0; i < max_clocks && !reached; i++) begin
            @(posedge clk);
            #1;
            reached = (signal_now(which) === level);
        end
    endtask

    task automatic wait_for_state(input int target, input int max_clocks, output logic reached);
        reached = 1'b0;
        for (int i = 0; i < max_clocks && !reached; i++) begin
            @(negedge clk);
            reached = (dut.reset_n === 1'b1 && int'(dut.state) == target);
        end
    endtask

    task automatic wait_for_active(input string what);
        logic reached;
        wait_for(SIGNAL_ACT, 1'b1, 120, reached);
        check(reached, $sformatf("act never rose %s", what));
    endtask

    task automatic stop_clock(input logic level);
        if (level) @(posedge clk);
        else       @(negedge clk);
        #1;
        clock_running = 1'b0;
    endtask

    // comparator draws
    int seed = 7;

    function automatic real draw(input real low, input real high);
        return low + (high - low) * (real'($unsigned($random(seed))) / 4294967296.0);
    endfunction

    task automatic set_comparators(input real offset_a_mv, input real step_a_mv,
                                   input real offset_b_mv, input real step_b_mv);
        comparator_a.offset_mv = offset_a_mv;
        comparator_a.step_mv   = step_a_mv;
        comparator_b.offset_mv = offset_b_mv;
        comparator_b.step_mv   = step_b_mv;
        comparator_a.delay_on_ns  = draw(2.0, 20.0);
        comparator_a.delay_off_ns = draw(5.0, 20.0);
        comparator_b.delay_on_ns  = draw(2.0, 20.0);
        comparator_b.delay_off_ns = draw(5.0, 20.0);
    endtask

    // final codes
    function automatic logic [4:0] rule_code(input real offset_mv, input real step_mv);
        logic [4:0] code;
        code = 5'd0;
        for (int candidate = 0; candidate < 32; candidate++)
            if (offset_mv + step_mv * (real'(candidate) - 16.5) < 0.0) code = 5'(candidate);
        return code;
    endfunction

    task automatic check_code(input string name, input logic [4:0] code, input real offset_mv, input real step_mv);
        logic [4:0] expected;
        real residual;
        logic near;

        expected = rule_code(offset_mv, step_mv);
        check(code === expected, $sformatf("%s ended at %b, the search's rule gives %b (offset %0.3f mV, step %0.3f mV)",
                                           name, code, expected, offset_mv, step_mv));

        residual = offset_mv + step_mv * (real'(code) - 16.0);
        near = unknown_bits(15'(code)) == 0
                 && (magnitude(residual) <= step_mv / 2.0 + 1.0e-9
                     || (code == 5'd0 && residual > 0.0) || (code == 5'd31 && residual < 0.0));
        check(near, $sformatf("%s = %b leaves %0.3f mV, beyond half a step of %0.3f mV", name, code, residual, step_mv));
    endtask

    task automatic check_final_codes();
        check_code("trim_a", trim_a, comparator_a.offset_mv, comparator_a.step_mv);
        check_code("trim_b", trim_b, comparator_b.offset_mv, comparator_b.step_mv);
    endtask

    // a new search after a 1.5 us reset; por_n and en keep the codes, bias_ok clears them
    task automatic restart(input int source);
        logic [4:0] before_a, before_b;

        off_edge();
        before_a = trim_a;
        before_b = trim_b;
        assert_source(source);
        #1;
        if (source == SOURCE_BIAS)
            check(trim_a === MID_CODE && trim_b === MID_CODE, "bias_ok did not clear the codes");
        else
            check(trim_a === before_a && trim_b === before_b, $sformatf("a reset by %s changed the codes", source_name(source)));
        #1499;
        if (source != SOURCE_BIAS)
            check(trim_a === before_a && trim_b === before_b, $sformatf("the codes changed during a reset by %s", source_name(source)));
        release_source(source);
    endtask

    // start-up timing from a release made 37 ns after a falling edge
    task automatic check_startup(input int released_edge);
        logic reached;

        wait_for(SIGNAL_EN_B, 1'b1, 6, reached);
        check(reached, "en_b never rose");
        check(en_b_rise_edge - released_edge == 2 || en_b_rise_edge - released_edge == 3,
              $sformatf("en_b rose on clock edge %0d after the release, not the 2nd or 3rd", en_b_rise_edge - released_edge));

        wait_for(SIGNAL_CAL, 1'b1, 24, reached);
        check(reached, "cal never rose");
        check(magnitude(cal_rise_time - en_b_rise_time - 5000.0) < 0.01,
              $sformatf("cal rose %0.1f ns after en_b, not 5 us", cal_rise_time - en_b_rise_time));

        wait_for(SIGNAL_CAL, 1'b0, 24, reached);
        check(reached, "cal never fell");
        check(magnitude(cal_fall_time - cal_rise_time - 5000.0) < 0.01,
              $sformatf("cal stayed high %0.1f ns, not 5 us", cal_fall_time - cal_rise_time));

        wait_for(SIGNAL_ACT, 1'b1, 8, reached);
        check(reached, "act never rose");
        check(magnitude(act_rise_time - cal_fall_time - 1000.0) < 0.01,
              $sformatf("act rose %0.1f ns after cal fell, not 1 us", act_rise_time - cal_fall_time));
        check(searches_verified > 0 && verified_search_time == cal_rise_time, "the search's bits were not checked");
        check_final_codes();
    endtask

    // a reset source lost in one state, held 3 us, then released
    task automatic reset_in_state(input int source, input int target);
        logic reached;
        logic [4:0] before_a, before_b;
        logic en_b_before;
        realtime asserted;
        int skip;

        scenario = $sformatf("%s low in %s", source_name(source), state_name(target));
        set_comparators(draw(-12.0, 12.0), draw(1.1, 1.8), draw(-12.0, 12.0), draw(1.1, 1.8));
        restart(SOURCE_POR);

        wait_for_state(target, 80, reached);
        check(reached, "the state was never reached");
        case (target)
            STATE_BIAS:   skip = 8;
            STATE_SEARCH: skip = 9;
            STATE_SETTLE: skip = 1;
            STATE_ACTIVE: skip = 3;
            default:      skip = 0;
        endcase
        repeat (skip) @(negedge clk);
        check(dut.reset_n === 1'b1 && int'(dut.state) == target, "not in the state when the reset came");
        #37;

        before_a = trim_a;
        before_b = trim_b;
        en_b_before = en_b;
        asserted = $realtime;
        assert_source(source);
        #1;
        check(act === 1'b0 && active === 1'b0 && cal_a === 1'b0 && cal_b === 1'b0, "act or cal did not fall at once");
        if (source == SOURCE_BIAS) begin
            check(en_b === 1'b0, "en_b did not fall with bias_ok");
            check(trim_a === MID_CODE && trim_b === MID_CODE, "bias_ok did not clear the codes");
        end else begin
            check(en_b === en_b_before, "en_b changed at once");
            check(trim_a === before_a && trim_b === before_b, "the codes changed");
            if (en_b_before === 1'b1) begin
                wait_for(SIGNAL_EN_B, 1'b0, 8, reached);
                check(reached, "en_b never fell");
                check(en_b_fall_time - asserted >= 1000.0 && en_b_fall_time - asserted <= 1250.0,
                      $sformatf("en_b fell %0.1f ns after the reset, outside 1 to 1.25 us", en_b_fall_time - asserted));
            end
        end

        #(asserted + 3000.0 - $realtime);
        check(en_b === 1'b0 && act === 1'b0 && cal_a === 1'b0, "not held in reset");
        if (source == SOURCE_BIAS)
            check(trim_a === MID_CODE && trim_b === MID_CODE, "the codes left 10000 during the reset");
        else
            check(trim_a === before_a && trim_b === before_b, "the codes changed during the reset");

        release_source(source);
        wait_for_active("after the release");
        check_final_codes();
    endtask

    // a clock stopped in one state with no reset, held 20 us, then restarted
    task automatic stop_in_state(input int target, input logic level);
        logic reached;
        int changes;

        scenario = $sformatf("clock stopped %s in %s", level_name(level), state_name(target));
        set_comparators(draw(-12.0, 12.0), draw(1.1, 1.8), draw(-12.0, 12.0), draw(1.1, 1.8));
        restart(SOURCE_POR);

        wait_for_state(target, 80, reached);
        check(reached, "the state was never reached");
        if (target == STATE_SEARCH) repeat (6) @(negedge clk);
        if (target == STATE_BIAS) repeat (11) @(negedge clk);
        // IDLE lasts one clock, so the clock stops at the falling edge already reached.
        if (target == STATE_IDLE) begin
            #1;
            clock_running = 1'b0;
        end else begin
            stop_clock(level);
        end
        check(dut.reset_n === 1'b1 && int'(dut.state) == target, "not in the state when the clock stopped");

        changes = output_changes;
        #20000;
        check(output_changes == changes, "an output changed while the clock was stopped");

        clock_running = 1'b1;
        if (target != STATE_ACTIVE) wait_for_active("after the clock restarted");
        repeat (4) @(posedge clk);
        #1;
        check(act === 1'b1 && en_b === 1'b1, "not in active mode after the clock restarted");
        check_final_codes();
    endtask

    // a reset while the clock is stopped, released before the clock returns
    task automatic reset_without_clock(input int source, input int target);
        logic reached;
        logic en_b_before;
        int changes;

        scenario = $sformatf("%s low in %s with the clock stopped", source_name(source), state_name(target));
        set_comparators(draw(-12.0, 12.0), draw(1.1, 1.8), draw(-12.0, 12.0), draw(1.1, 1.8));
        restart(SOURCE_POR);

        wait_for_state(target, 80, reached);
        check(reached, "the state was never reached");
        if (target == STATE_SEARCH) repeat (10) @(negedge clk);
        stop_clock(1'b1);
        #50;

        en_b_before = en_b;
        assert_source(source);
        #1;
        check(act === 1'b0 && cal_a === 1'b0 && cal_b === 1'b0, "act or cal did not fall at once");
        #5000;
        if (source == SOURCE_BIAS) check(en_b === 1'b0, "en_b did not fall with bias_ok");
        else check(en_b === en_b_before, "en_b changed with no clock");

        release_source(source);
        changes = output_changes;
        #10000;
        check(output_changes == changes, "an output changed after the release with no clock");
        check(act === 1'b0 && cal_a === 1'b0, "left reset with no clock");

        clock_running = 1'b1;
        wait_for_active("after the clock restarted");
        check_final_codes();
    endtask

    // watchdog on simulated time
    initial begin
        #(WATCHDOG_NS);
        check(1'b0, "the testbench did not finish");
        finish_bench();
    end

    task automatic finish_bench();
        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    // scenarios
    initial begin
        logic reached;
        int released_edge;
        int changes;
        real unit_offsets [0:14];
        real steps [0:2];
        int count;

        unit_offsets = '{-20.0, -15.51, -15.49, -14.51, -14.49, -0.51, -0.49, 0.0,
                         0.49, 0.51, 15.49, 15.51, 16.49, 16.51, 20.0};
        steps = '{1.1, 1.45, 1.8};

        // power-up with the clock running
        scenario = "power-up";
        #1;
        en = 1'b1;
        por_n = 1'b0;
        bias_ok = 1'b0;
        clock_running = 1'b1;
        set_comparators(3.3, 1.5, -7.1, 1.3);
        #2000;
        checking = 1'b1;
        check(en_b === 1'b0 && cal_a === 1'b0 && cal_b === 1'b0 && act === 1'b0 && active === 1'b0
              && trim_a === MID_CODE && trim_b === MID_CODE, "outputs not at their reset values");
        off_edge();
        bias_ok = 1'b1;
        #1000;
        por_n = 1'b1;
        check_startup(edge_count);
        repeat (8) @(posedge clk);
        #1;
        check(act === 1'b1 && en_b === 1'b1 && cal_a === 1'b0, "active mode not held");

        // searches over the whole trim range and beyond both ends
        count = 0;
        foreach (unit_offsets[i]) begin
            foreach (steps[j]) begin
                scenario = $sformatf("search at %0.2f steps of %0.2f mV", unit_offsets[i], steps[j]);
                set_comparators(unit_offsets[i] * steps[j], steps[j],
                                unit_offsets[14 - i] * steps[2 - j], steps[2 - j]);
                restart(count % 3);
                wait_for_active("");
                check_final_codes();
                count++;
            end
        end

        for (int i = 0; i < RANDOM_SEARCHES; i++) begin
            real step_a, step_b;
            step_a = draw(1.1, 1.8);
            step_b = draw(1.1, 1.8);
            set_comparators(draw(-18.5, 19.5) * step_a, step_a, draw(-18.5, 19.5) * step_b, step_b);
            scenario = $sformatf("random search %0d (offsets %0.3f and %0.3f mV)", i, comparator_a.offset_mv, comparator_b.offset_mv);
            restart(i % 3);
            wait_for_active("");
            check_final_codes();
        end

        // each reset source lost in each state
        for (int source = SOURCE_EN; source <= SOURCE_BIAS; source++)
            for (int state = STATE_IDLE; state <= STATE_ACTIVE; state++)
                reset_in_state(source, state);

        // short resets in active mode keep the bias legs on but rerun the whole search
        for (int source = SOURCE_EN; source <= SOURCE_POR; source++) begin
            realtime asserted;
            scenario = $sformatf("300 ns %s pulse in ACTIVE", source_name(source));
            off_edge();
            asserted = $realtime;
            assert_source(source);
            #1;
            check(act === 1'b0 && cal_a === 1'b0, "act did not fall at once");
            #299;
            release_source(source);
            wait_for_active("after the pulse");
            check(en_b_fall_time < asserted, "en_b fell on a reset shorter than 1 us");
            check(cal_rise_time > asserted, "no new search after the pulse");
            check_final_codes();
        end

        // the clock stops and restarts
        stop_in_state(STATE_IDLE, 1'b0);
        stop_in_state(STATE_BIAS, 1'b1);
        stop_in_state(STATE_SEARCH, 1'b0);
        stop_in_state(STATE_SEARCH, 1'b1);
        stop_in_state(STATE_SETTLE, 1'b1);
        stop_in_state(STATE_ACTIVE, 1'b0);

        for (int source = SOURCE_EN; source <= SOURCE_BIAS; source++) begin
            reset_without_clock(source, STATE_ACTIVE);
            reset_without_clock(source, STATE_SEARCH);
        end

        scenario = "reset held while the clock restarts";
        begin
            realtime asserted;
            stop_clock(1'b0);
            #100;
            asserted = $realtime;
            por_n = 1'b0;
            #3000;
            check(en_b === 1'b1, "en_b fell with no clock");
            clock_running = 1'b1;
            wait_for(SIGNAL_EN_B, 1'b0, 8, reached);
            check(reached, "en_b never fell once the clock returned");
            check(en_b_fall_time - asserted > 3000.0, "en_b fell before the clock returned");
            off_edge();
            por_n = 1'b1;
            wait_for_active("after the release");
            check_final_codes();
        end

        scenario = "power-up with no clock";
        stop_clock(1'b1);
        #100;
        bias_ok = 1'b0;
        por_n = 1'b0;
        #2000;
        bias_ok = 1'b1;
        #1000;
        por_n = 1'b1;
        changes = output_changes;
        #20000;
        check(output_changes == changes && en_b === 1'b0 && cal_a === 1'b0 && act === 1'b0,
              "left reset with no clock");
        released_edge = edge_count;
        clock_running = 1'b1;
        check_startup(released_edge);

        // unused states and an out-of-range search count go back to IDLE
        scenario = "unused state 5 from ACTIVE";
        @(negedge clk);
        upset_time = $realtime;
        $deposit(dut.state, 3'd5);
        @(posedge clk);
        #1;
        check(int'(dut.state) == STATE_IDLE && act === 1'b0 && cal_a === 1'b0, "state 5 did not go to IDLE");
        wait_for_active("after state 5");
        check_final_codes();

        for (int unused = 6; unused <= 7; unused++) begin
            scenario = $sformatf("unused state %0d from BIAS", unused);
            restart(SOURCE_POR);
            wait_for_state(STATE_BIAS, 10, reached);
            check(reached, "BIAS was never reached");
            upset_time = $realtime;
            $deposit(dut.state, 3'(unused));
            @(posedge clk);
            #1;
            check(int'(dut.state) == STATE_IDLE && act === 1'b0 && cal_a === 1'b0,
                  $sformatf("state %0d did not go to IDLE", unused));
            wait_for_active($sformatf("after state %0d", unused));
            check_final_codes();
        end

        scenario = "search count beyond its last bit";
        restart(SOURCE_POR);
        wait_for_state(STATE_SEARCH, 40, reached);
        check(reached, "SEARCH was never reached");
        repeat (5) @(negedge clk);
        upset_time = $realtime;
        $deposit(dut.timer, 5'd25);
        @(posedge clk);
        #1;
        check(int'(dut.state) == STATE_IDLE && cal_a === 1'b0, "SEARCH with count 25 did not go to IDLE");
        wait_for_active("after the upset");
        check_final_codes();

        // every state reached
        scenario = "state coverage";
        for (int state = STATE_IDLE; state <= STATE_ACTIVE; state++)
            check(visited[state], $sformatf("%s never reached", state_name(state)));

        finish_bench();
    end

endmodule
