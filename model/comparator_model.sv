`timescale 1ns/1ps

// One active diode's comparator: trimmed trip point, turn-on and turn-off delays
module comparator_model (
    input  real        vin_mv,
    input  logic       cal,
    input  logic       biased,
    input  logic [4:0] code,
    output logic       raw
);

    // set per corner and per sample by the bench that places the model
    real offset_mv    = 0.0;
    real step_mv      = 1.5;
    real delay_on_ns  = 5.0;
    real delay_off_ns = 10.0;

    // Overdrive beyond the trip point, integrated over time, that a decision needs before its
    // delay starts (mV*ns). With both at zero the comparator is a plain delay. A ramp of slope
    // s then decides sqrt(2*charge/s) after it crosses the trip point.
    real charge_on_mv_ns  = 0.0;
    real charge_off_mv_ns = 0.0;

    // The trip point rises with the code: the DAC's code units run against 16.5 units in the
    // opposite branch. While cal, the pin-side input is shorted to the rail.
    real  trip_mv, seen_mv;
    logic above;

    assign trip_mv = offset_mv + step_mv * (real'(code) - 16.5);
    assign seen_mv = cal ? 0.0 : vin_mv;
    assign above   = biased && (seen_mv > trip_mv);

    // decision ahead of the output delay
    logic    decided = 1'b0;
    real     area_mv_ns = 0.0, drive_mv = 0.0;
    realtime last_ns = 0.0;
    integer  generation = 0;
    event    wake;

    // The output stage moves from low (0) to high (1) in delay_on_ns while the decision is high
    // and back in delay_off_ns while it is low, so a decision that reverses early never
    // reaches raw but leaves the stage part of the way.
    real     level = 0.0;
    realtime level_ns = 0.0;

    initial raw = 1'b0;

    task automatic settle_level();
        real elapsed;
        elapsed = $realtime - level_ns;
        level_ns = $realtime;
        if (decided) level = (delay_on_ns > 0.0) ? level + elapsed / delay_on_ns : 1.0;
        else         level = (delay_off_ns > 0.0) ? level - elapsed / delay_off_ns : 0.0;
        if (level > 1.0) level = 1.0;
        if (level < 0.0) level = 0.0;
    endtask

    task automatic deliver(input real delay_ns, input integer issued);
        #(delay_ns);
        if (issued == generation) begin
            settle_level();
            raw = decided;
        end
    endtask

    // The area integrates the overdrive against the present decision. It drains while the
    // input is back on the decided side and never falls below zero. A timer wakes the block
    // when the area would reach the charge, so a constant input decides too, and a stale
    // wake-up only evaluates again. The decision is taken within one time unit (1 ps) of the
    // charge, because a shorter wait rounds to zero and would never end.
    always @(seen_mv or trip_mv or biased or wake) begin : decide
        real charge, wait_ns;
        area_mv_ns += drive_mv * ($realtime - last_ns);
        if (area_mv_ns < 0.0) area_mv_ns = 0.0;
        last_ns = $realtime;
        drive_mv = biased ? (decided ? trip_mv - seen_mv : seen_mv - trip_mv) : 0.0;
        charge = decided ? charge_off_mv_ns : charge_on_mv_ns;

        if (!biased) begin
            if (decided || raw) begin
                decided = 1'b0;
                generation += 1;
                raw = 1'b0;
            end
            area_mv_ns = 0.0;
            level = 0.0;
            level_ns = $realtime;
        end else if (drive_mv > 0.0 && area_mv_ns + drive_mv * 1e-3 >= charge) begin
            settle_level();
            decided = !decided;
            area_mv_ns = 0.0;
            drive_mv = -drive_mv;
            generation += 1;
            fork
                deliver(decided ? (1.0 - level) * delay_on_ns : level * delay_off_ns, generation);
            join_none
        end else if (drive_mv > 0.0) begin
            wait_ns = (charge - area_mv_ns) / drive_mv;
            fork
                begin
                    #(wait_ns);
                    -> wake;
                end
            join_none
        end
    end

endmodule
