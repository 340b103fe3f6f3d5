`timescale 1ns/1ps

// Figures of a rectifier run over whole cycles: mean rail, pin peak, ratio, efficiency and the
// reverse charge share, as tools/post.py takes them from a whole-circuit run. The caller
// starts a window, adds one sample a time step and prints at the end.
module crossrect_figures;

    real period_s = 1e-6;
    real cout_f   = 10e-9;

    real    t_start, vr_start, vr_last;
    integer cycles;
    real    vr_area, vr_first_area, vr_last_area, peak;
    real    power_in, power_out, forward, reverse;

    // printed where a figure has no meaning, so that no reader takes it for a value
    localparam real NOT_A_NUMBER = 0.0 / 0.0;

    task automatic start(input real time_s, input real vr, input integer whole_cycles);
        t_start  = time_s;
        vr_start = vr;
        vr_last  = vr;
        cycles   = whole_cycles;
        vr_area = 0.0; vr_first_area = 0.0; vr_last_area = 0.0; peak = 0.0;
        power_in = 0.0; power_out = 0.0; forward = 0.0; reverse = 0.0;
    endtask

    // One step of length dt ending at time_s, values held over the step. ivr is the current
    // out of the rail pin, ipin the current into VINP, iload the load's.
    task automatic add(input real time_s, input real dt, input real vr, input real vpins,
                       input real ipin, input real iload, input real ivr);
        real middle;
        integer cycle;
        middle = time_s - 0.5 * dt - t_start;
        cycle  = $rtoi(middle / period_s);
        vr_area   += vr * dt;
        power_in  += vpins * ipin * dt;
        power_out += vr * iload * dt;
        if (ivr > 0.0) forward += ivr * dt;
        else           reverse -= ivr * dt;
        if (cycle == 0)          vr_first_area += vr * dt;
        if (cycle == cycles - 1) vr_last_area  += vr * dt;
        if (vpins > peak)  peak = vpins;
        if (-vpins > peak) peak = -vpins;
        vr_last = vr;
    endtask

    function automatic real vr_mean();
        return vr_area / (cycles * period_s);
    endfunction

    function automatic real ratio();
        return (peak > 0.0) ? vr_mean() / peak : NOT_A_NUMBER;
    endfunction

    function automatic real efficiency_pct();
        return (power_in > 0.0) ? 100.0 * power_out / power_in : NOT_A_NUMBER;
    endfunction

    // Net charge into the output capacitor comes off the forward charge, which leaves the
    // share of a settled rail even if the rail still creeps.
    function automatic real reverse_pct();
        real settled;
        settled = forward - cout_f * (vr_last - vr_start);
        return (settled > 0.0) ? 100.0 * reverse / settled : NOT_A_NUMBER;
    endfunction

    function automatic real drift_mv();
        return 1e3 * (vr_last_area - vr_first_area) / period_s;
    endfunction

    task automatic report();
        $display("vr_mean = %.6g", vr_mean());
        $display("vpk_pins = %.6g", peak);
        $display("ratio = %.6g", ratio());
        $display("efficiency_pct = %.6g", efficiency_pct());
        $display("qrev_pct = %.6g", reverse_pct());
        $display("vr_drift_mv = %.6g", drift_mv());
        $display("p_in_mw = %.6g", 1e3 * power_in / (cycles * period_s));
        $display("p_out_mw = %.6g", 1e3 * power_out / (cycles * period_s));
    endtask

endmodule


// Real-number model of crossrect in active mode, with its parameters from a file. A sine behind
// the coil drives the pins, whose two voltages are solved every time step against the PMOS
// segments and body diodes, the lower NMOS pair, the pin capacitance and the snubber. Two
// comparator_models, trimmed by the search first, drive the gate-drive rules, and an amplitude
// servo holds the pins' peak at vpk as the benches do.
module crossrect_model;

    // bench
    real vpk = 3.3, iload = 1e-3, freq_hz = 1e6;
    real coil_h = 4.7e-6, coil_ohm = 1.48, cout_f = 10e-9;
    real amp_ratio = 1.05, servo_gain = 0.32, field_rise_s = 20e-6, load_knee_v = 0.1;

    // run
    real    step_ns = 1.0, vr_start_ratio = 0.5, cal_bit_ns = 1000.0;
    integer run_cycles = 60, measure_cycles = 10;

    // switch segments and lower pair: R(V) = r_fixed + r_slope / (V - vt)
    real lead_r_fixed, lead_r_slope, lead_vt;
    real both_r_fixed, both_r_slope, both_vt;
    real lower_r_fixed, lower_r_slope, lower_vt;

    // body diodes: ln(I) on a uniform grid of the voltage across them
    localparam int DIODE_POINTS = 40;
    real    upper_x0, upper_dx, lower_x0, lower_dx;
    integer upper_points = 0, lower_points = 0;
    real    upper_ln_i [0:DIODE_POINTS-1];
    real    lower_ln_i [0:DIODE_POINTS-1];

    // pins and snubber
    real pin_c_f, snubber_c_f, snubber_r_ohm;

    // comparators, big detector and gate drive
    real offset_a_mv = 0.0, offset_b_mv = 0.0, step_mv, delay_on_ns, delay_off_ns;
    real charge_on_mv_ns, charge_off_mv_ns;
    real big_mv, big_delay_ns, big_charge_mv_ns;
    real gate_on_ns, gate_off_ns, main_on_ns, min_on_ns;

    // rail current beyond the load
    real irail_a;

    // comparators
    real        vin_a_mv = -1e3, vin_b_mv = -1e3;
    logic       cal = 1'b1, biased = 1'b1;
    logic [4:0] code_a = 5'd0, code_b = 5'd0;
    logic       raw_a, raw_b, big_a, big_b;

    comparator_model cmp_a (.vin_mv(vin_a_mv), .cal(cal), .biased(biased), .code(code_a), .raw(raw_a));
    comparator_model cmp_b (.vin_mv(vin_b_mv), .cal(cal), .biased(biased), .code(code_b), .raw(raw_b));

    // The big output is the same kind of decision at a fixed threshold of lead drop.
    comparator_model det_a (.vin_mv(vin_a_mv), .cal(1'b0), .biased(biased), .code(5'd0), .raw(big_a));
    comparator_model det_b (.vin_mv(vin_b_mv), .cal(1'b0), .biased(biased), .code(5'd0), .raw(big_b));

    crossrect_figures figures ();

    // ---- parameter file ----------------------------------------------------------------

    localparam int REQUIRED = 31;
    bit [REQUIRED-1:0] seen = '0;
    integer errors = 0;

    task automatic set_parameter(input string name, input real value);
        integer index;
        if ($sscanf(name, "upper_diode_ln_i_%d", index) == 1) begin
            if (index < 0 || index >= DIODE_POINTS) errors += 1;
            else upper_ln_i[index] = value;
        end else if ($sscanf(name, "lower_diode_ln_i_%d", index) == 1) begin
            if (index < 0 || index >= DIODE_POINTS) errors += 1;
            else lower_ln_i[index] = value;
        end
        else if (name == "vpk")                vpk = value;
        else if (name == "iload")            iload = value;
        else if (name == "freq_hz")          freq_hz = value;
        else if (name == "coil_h")           coil_h = value;
        else if (name == "coil_ohm")         coil_ohm = value;
        else if (name == "cout_f")           cout_f = value;
        else if (name == "amp_ratio")        amp_ratio = value;
        else if (name == "servo_gain")       servo_gain = value;
        else if (name == "field_rise_s")     field_rise_s = value;
        else if (name == "load_knee_v")      load_knee_v = value;
        else if (name == "step_ns")          step_ns = value;
        else if (name == "vr_start_ratio")   vr_start_ratio = value;
        else if (name == "cal_bit_ns")       cal_bit_ns = value;
        else if (name == "run_cycles")       run_cycles = $rtoi(value);
        else if (name == "measure_cycles")   measure_cycles = $rtoi(value);
        else if (name == "offset_a_mv")      offset_a_mv = value;
        else if (name == "offset_b_mv")      offset_b_mv = value;
        else if (name == "lead_r_fixed")       begin lead_r_fixed = value; seen[0] = 1'b1; end
        else if (name == "lead_r_slope")       begin lead_r_slope = value; seen[1] = 1'b1; end
        else if (name == "lead_vt")            begin lead_vt = value; seen[2] = 1'b1; end
        else if (name == "both_r_fixed")       begin both_r_fixed = value; seen[3] = 1'b1; end
        else if (name == "both_r_slope")       begin both_r_slope = value; seen[4] = 1'b1; end
        else if (name == "both_vt")            begin both_vt = value; seen[5] = 1'b1; end
        else if (name == "lower_r_fixed")      begin lower_r_fixed = value; seen[6] = 1'b1; end
        else if (name == "lower_r_slope")      begin lower_r_slope = value; seen[7] = 1'b1; end
        else if (name == "lower_vt")           begin lower_vt = value; seen[8] = 1'b1; end
        else if (name == "upper_diode_x0")     begin upper_x0 = value; seen[9] = 1'b1; end
        else if (name == "upper_diode_dx")     begin upper_dx = value; seen[10] = 1'b1; end
        else if (name == "upper_diode_points") begin upper_points = $rtoi(value); seen[11] = 1'b1; end
        else if (name == "lower_diode_x0")     begin lower_x0 = value; seen[12] = 1'b1; end
        else if (name == "lower_diode_dx")     begin lower_dx = value; seen[13] = 1'b1; end
        else if (name == "lower_diode_points") begin lower_points = $rtoi(value); seen[14] = 1'b1; end
        else if (name == "pin_c_f")            begin pin_c_f = value; seen[15] = 1'b1; end
        else if (name == "snubber_c_f")        begin snubber_c_f = value; seen[16] = 1'b1; end
        else if (name == "snubber_r_ohm")      begin snubber_r_ohm = value; seen[17] = 1'b1; end
        else if (name == "step_mv")            begin step_mv = value; seen[18] = 1'b1; end
        else if (name == "delay_on_ns")        begin delay_on_ns = value; seen[19] = 1'b1; end
        else if (name == "delay_off_ns")       begin delay_off_ns = value; seen[20] = 1'b1; end
        else if (name == "charge_on_mv_ns")    begin charge_on_mv_ns = value; seen[21] = 1'b1; end
        else if (name == "charge_off_mv_ns")   begin charge_off_mv_ns = value; seen[22] = 1'b1; end
        else if (name == "big_mv")             begin big_mv = value; seen[23] = 1'b1; end
        else if (name == "big_delay_ns")       begin big_delay_ns = value; seen[24] = 1'b1; end
        else if (name == "big_charge_mv_ns")   begin big_charge_mv_ns = value; seen[25] = 1'b1; end
        else if (name == "gate_on_ns")         begin gate_on_ns = value; seen[26] = 1'b1; end
        else if (name == "gate_off_ns")        begin gate_off_ns = value; seen[27] = 1'b1; end
        else if (name == "main_on_ns")         begin main_on_ns = value; seen[28] = 1'b1; end
        else if (name == "min_on_ns")          begin min_on_ns = value; seen[29] = 1'b1; end
        else if (name == "irail_a")            begin irail_a = value; seen[30] = 1'b1; end
        else begin
            $display("crossrect_model: unknown parameter %s", name);
            errors += 1;
        end
    endtask


    // Lines are "name = value"; blank lines and lines from # on are skipped, a later line
    // overrides an earlier one, and anything else is an error.
    task automatic read_parameters(input string path);
        integer handle, count;
        string  line, name, rest;
        real    value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "crossrect_model: cannot open %s", path);
        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            if (count <= 0) continue;
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s = %f%s", name, value, rest) != 2) begin
                $display("crossrect_model: garbled line: %s", line);
                errors += 1;
                continue;
            end
            set_parameter(name, value);
        end
        $fclose(handle);
    endtask

    task automatic check_parameters();
        if (seen != {REQUIRED{1'b1}}) begin
            $display("crossrect_model: %0d of %0d measured parameters given", $countones(seen), REQUIRED);
            errors += 1;
        end
        if (upper_points < 2 || upper_points > DIODE_POINTS || lower_points < 2 || lower_points > DIODE_POINTS) begin
            $display("crossrect_model: a diode table needs 2 to %0d points", DIODE_POINTS);
            errors += 1;
        end
        if (upper_dx <= 0.0 || lower_dx <= 0.0 || pin_c_f <= 0.0 || snubber_c_f <= 0.0
            || snubber_r_ohm <= 0.0 || step_ns <= 0.0 || measure_cycles < 2
            || run_cycles <= measure_cycles) begin
            $display("crossrect_model: a step, size or count is not positive");
            errors += 1;
        end
        if (errors != 0) $fatal(1, "crossrect_model: %0d parameter errors", errors);
    endtask

    // ---- device equations ----------------------------------------------------------------

    // Smooth max(x, 0) and its slope. Kinks at a threshold or where a drain becomes the
    // source stall Newton's method, so every one of them is rounded over this width.
    localparam real ROUND_V = 0.02;

    task automatic soft_positive(input real x, output real y, output real dy);
        real tail;
        if (x > 30.0 * ROUND_V) begin
            y = x;
            dy = 1.0;
        end else if (x < -30.0 * ROUND_V) begin
            dy = $exp(x / ROUND_V);
            y = ROUND_V * dy;
        end else begin
            tail = $exp(-((x < 0.0) ? -x : x) / ROUND_V);
            y = ROUND_V * $ln(1.0 + tail) + ((x > 0.0) ? x : 0.0);
            dy = (x > 0.0) ? 1.0 / (1.0 + tail) : tail / (1.0 + tail);
        end
    endtask

    // conductance of a channel at VGS or VSG, with its derivative
    task automatic channel(input real v, input real r_fixed, input real r_slope, input real vt,
                           output real g, output real dg);
        real overdrive, doverdrive, denominator;
        soft_positive(v - vt, overdrive, doverdrive);
        denominator = r_fixed * overdrive + r_slope;
        g  = overdrive / denominator;
        dg = doverdrive * r_slope / (denominator * denominator);
    endtask

    // Diode current at forward voltage x, interpolated in ln(I). Below the table it falls
    // with the first segment's slope; above it rises linearly, so a wild Newton step stays finite.
    task automatic diode(input real x, input bit upper, output real i, output real di);
        real    x0, dx, fraction, slope, ln_i;
        integer points, k;
        if (upper) begin x0 = upper_x0; dx = upper_dx; points = upper_points; end
        else       begin x0 = lower_x0; dx = lower_dx; points = lower_points; end
        fraction = (x - x0) / dx;
        if (fraction < 0.0) k = 0;
        else if (fraction >= points - 1) k = points - 2;
        else k = $rtoi(fraction);
        if (upper) begin slope = (upper_ln_i[k+1] - upper_ln_i[k]) / dx; ln_i = upper_ln_i[k]; end
        else       begin slope = (lower_ln_i[k+1] - lower_ln_i[k]) / dx; ln_i = lower_ln_i[k]; end
        if (fraction >= points - 1) begin
            ln_i = ln_i + slope * dx;
            i  = $exp(ln_i) * (1.0 + slope * (x - x0 - (points - 1) * dx));
            di = $exp(ln_i) * slope;
        end else begin
            ln_i = ln_i + slope * (x - x0 - k * dx);
            if (ln_i < -700.0) ln_i = -700.0;
            i  = $exp(ln_i);
            di = i * slope;
        end
    endtask

    // Current from a pin into VR through its PMOS switch, d/dpin. The source is the higher of
    // the pin and VR, and the gate is at ground while a segment is on.
    task automatic upper(input real pin, input real vr, input bit lead_on, input bit main_on,
                         output real i, output real di);
        real above, dabove, g, dg, x, id, did;
        x = pin - vr;
        diode(x, 1'b1, id, did);
        i  = id;
        di = did;
        if (lead_on || main_on) begin
            soft_positive(x, above, dabove);
            if (main_on) channel(vr + above, both_r_fixed, both_r_slope, both_vt, g, dg);
            else         channel(vr + above, lead_r_fixed, lead_r_slope, lead_vt, g, dg);
            i  += g * x;
            di += g + x * dg * dabove;
        end
    endtask

    // Current from a pin to ground through the NMOS whose drain it is, with the opposite pin
    // on its gate; d/dpin and d/dgate. Below ground the pin is the source, and the body
    // diode feeds it from ground.
    task automatic lower(input real pin, input real gate, output real i, output real di_pin,
                         output real di_gate);
        real below, dbelow, vgs, g, dg, id, did;
        soft_positive(-pin, below, dbelow);
        vgs = gate + below;
        channel(vgs, lower_r_fixed, lower_r_slope, lower_vt, g, dg);
        diode(-pin, 1'b0, id, did);
        i       = g * pin - id;
        di_pin  = g - pin * dg * dbelow + did;
        di_gate = pin * dg;
    endtask

    // ---- run ----------------------------------------------------------------------------

    real    vr, vinp, vinn, coil_i, snubber_v, amplitude, trim, crest;
    real    dt, t_s, t_run0, source_v, load_i, rail_in_i;
    integer newton_failures = 0, newton_iterations = 0, main_joins = 0;

    // gate drive state per side
    bit  armed_a, armed_b, q_a, q_b, main_en_a, main_en_b;
    bit  lead_a, lead_b, main_a, main_b, main_was_a, main_was_b;
    bit  lead_target_a, lead_target_b, main_target_a, main_target_b;
    real q_since_a, q_since_b, lead_due_a, lead_due_b, main_due_a, main_due_b;

    // Calibration: each comparator's inputs are shorted and five trial bits are kept while
    // raw reads 1 late in the bit, which is what the logic's vote of four readings gives
    // while raw holds still, as it does here.
    task automatic calibrate();
        integer b;
        logic [4:0] trial_a, trial_b;
        cal = 1'b1;
        for (b = 4; b >= 0; b = b - 1) begin
            trial_a = code_a | (5'd1 << b);
            trial_b = code_b | (5'd1 << b);
            code_a = trial_a;
            code_b = trial_b;
            #(cal_bit_ns);
            if (!raw_a) code_a = trial_a & ~(5'd1 << b);
            if (!raw_b) code_b = trial_b & ~(5'd1 << b);
        end
        cal = 1'b0;
    endtask

    // Conduction latch, arming and main-segment latch of one side, then the segment gates
    // after their delays.
    task automatic gate_drive(input bit raw, input bit big, input real opposite, input real now_ns,
                              inout bit armed, inout bit q, inout real q_since, inout bit main_en,
                              inout bit lead, inout bit lead_target, inout real lead_due,
                              inout bit main, inout bit main_target, inout real main_due);
        bit qd;
        if (!q && opposite > 0.5 * vr) armed = 1'b1;
        if (raw && armed && !q) begin
            q = 1'b1;
            armed = 1'b0;
            q_since = now_ns;
        end
        qd = q && (now_ns - q_since >= min_on_ns);
        if (q && !raw && qd) q = 1'b0;

        if (!lead) main_en = 1'b0;
        else if (big) main_en = 1'b1;

        if (q != lead_target) begin
            lead_target = q;
            lead_due = now_ns + (q ? gate_on_ns : gate_off_ns);
        end
        if (lead != lead_target && now_ns >= lead_due) lead = lead_target;

        if ((q && main_en) != main_target) begin
            main_target = q && main_en;
            main_due = now_ns + (main_target ? main_on_ns : gate_off_ns);
        end
        if (main != main_target && now_ns >= main_due) main = main_target;
    endtask

    // Coefficients of one time step: backward Euler for the coil, snubber and pin capacitance
    real k_coil, i_coil0, g_cap, a_snub, g_snub;

    // Node currents at VINP and VINN and their Jacobian, at trial pin voltages p and n
    task automatic pin_equations(input real p, input real n, output real fp, output real fn,
                                 output real j11, output real j12, output real j21, output real j22);
        real ia, dia, ib, dib, i1, d1n, d1p, i2, d2p, d2n, il, is;
        upper(p, vr, lead_a, main_a, ia, dia);
        upper(n, vr, lead_b, main_b, ib, dib);
        lower(n, p, i1, d1n, d1p);
        lower(p, n, i2, d2p, d2n);
        il = i_coil0 + k_coil * (source_v - (p - n));
        is = g_snub * ((p - n) - snubber_v);
        fp = ia + i2 + g_cap * (p - vinp) + is - il;
        fn = ib + i1 + g_cap * (n - vinn) - is + il;
        j11 = dia + d2p + g_cap + g_snub + k_coil;
        j12 = d2n - g_snub - k_coil;
        j21 = d1p - g_snub - k_coil;
        j22 = dib + d1n + g_cap + g_snub + k_coil;
    endtask

    // Newton's method on the two pin voltages, each step limited to 0.3 V. With damping, a
    // step that does not reduce the node currents is halved until it does.
    task automatic newton(input bit damped, inout real p, inout real n, output bit converged);
        real fp, fn, j11, j12, j21, j22, det, dp, dn, scale, size, trial_size;
        real tp, tn, gp, gn, x11, x12, x21, x22;
        integer iteration, halving;
        pin_equations(p, n, fp, fn, j11, j12, j21, j22);
        size = (fp < 0.0 ? -fp : fp) + (fn < 0.0 ? -fn : fn);
        converged = 1'b0;
        for (iteration = 0; iteration < 50 && !converged; iteration++) begin
            det = j11 * j22 - j12 * j21;
            dp = -(fp * j22 - fn * j12) / det;
            dn = -(j11 * fn - j21 * fp) / det;
            scale = 1.0;
            if (dp > 0.3 || dp < -0.3) scale = 0.3 / (dp < 0.0 ? -dp : dp);
            if (dn * scale > 0.3 || dn * scale < -0.3) scale = 0.3 / (dn < 0.0 ? -dn : dn);
            for (halving = 0; halving < 12; halving++) begin
                tp = p + scale * dp;
                tn = n + scale * dn;
                pin_equations(tp, tn, gp, gn, x11, x12, x21, x22);
                trial_size = (gp < 0.0 ? -gp : gp) + (gn < 0.0 ? -gn : gn);
                if (!damped || trial_size < size || size < 1e-9) break;
                scale = 0.5 * scale;
            end
            converged = scale * dp < 1e-7 && scale * dp > -1e-7 && scale * dn < 1e-7 && scale * dn > -1e-7;
            p = tp;
            n = tn;
            fp = gp; fn = gn; j11 = x11; j12 = x12; j21 = x21; j22 = x22;
            size = trial_size;
            newton_iterations += 1;
        end
    endtask

    // The cross-coupled lower pair regenerates within picoseconds, so while both of its
    // gates are near threshold the equations of a 1 ns step have two solutions and a fold
    // between them, where Newton's method cycles. It then starts again from the state that
    // the coil current drives the pair into, then from the other one, damped.
    task automatic solve_pins();
        real p, n, ia, dia, ib, dib, high;
        integer attempt;
        bit converged;

        k_coil  = (dt / coil_h) / (1.0 + dt * coil_ohm / coil_h);
        i_coil0 = coil_i / (1.0 + dt * coil_ohm / coil_h);
        g_cap   = pin_c_f / dt;
        a_snub  = dt / (snubber_r_ohm * snubber_c_f);
        g_snub  = 1.0 / ((1.0 + a_snub) * snubber_r_ohm);

        p = vinp;
        n = vinn;
        newton(1'b0, p, n, converged);
        high = vr + 0.3;
        for (attempt = 0; attempt < 3 && !converged; attempt++) begin
            if (attempt == 2) begin
                p = vinp;
                n = vinn;
            end else if ((attempt == 0) == (i_coil0 > 0.0)) begin
                p = high;
                n = -0.05;
            end else begin
                p = -0.05;
                n = high;
            end
            newton(1'b1, p, n, converged);
        end
        if (!converged) newton_failures += 1;

        upper(p, vr, lead_a, main_a, ia, dia);
        upper(n, vr, lead_b, main_b, ib, dib);
        coil_i    = i_coil0 + k_coil * (source_v - (p - n));
        snubber_v = (snubber_v + a_snub * (p - n)) / (1.0 + a_snub);
        rail_in_i = ia + ib;
        vinp = p;
        vinn = n;
    endtask

    initial begin : run
        string  path, trace_path;
        integer step, steps, measure_from, cycle_steps, cycle_step, trace;
        real    now_ns;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "crossrect_model: no +params=FILE");
        trace = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "crossrect_model: cannot write %s", trace_path);
            $fdisplay(trace, "time source vinp vinn vr coil_i lead_a main_a raw_a big_a lead_b main_b");
        end
        read_parameters(path);
        check_parameters();

        cmp_a.offset_mv = offset_a_mv;
        cmp_b.offset_mv = offset_b_mv;
        set_comparator_timing();
        det_a.offset_mv = big_mv;
        det_b.offset_mv = big_mv;
        figures.period_s = 1.0 / freq_hz;
        figures.cout_f   = cout_f;

        // trim search, then active mode from half the peak under a rising field
        calibrate();
        t_run0 = $realtime;

        dt          = step_ns * 1e-9;
        cycle_steps = $rtoi(1e9 / freq_hz / step_ns + 0.5);
        steps       = run_cycles * cycle_steps;
        measure_from = (run_cycles - measure_cycles) * cycle_steps;
        vr        = vr_start_ratio * vpk;
        vinp      = 0.0;
        vinn      = 0.0;
        coil_i    = 0.0;
        snubber_v = 0.0;
        trim      = 0.0;
        crest     = 0.0;
        armed_a = 1'b1; armed_b = 1'b1;
        q_a = 1'b0; q_b = 1'b0; main_en_a = 1'b0; main_en_b = 1'b0;
        lead_a = 1'b0; lead_b = 1'b0; main_a = 1'b0; main_b = 1'b0;
        main_was_a = 1'b0; main_was_b = 1'b0;
        lead_target_a = 1'b0; lead_target_b = 1'b0; main_target_a = 1'b0; main_target_b = 1'b0;
        q_since_a = 0.0; q_since_b = 0.0;
        lead_due_a = 0.0; lead_due_b = 0.0; main_due_a = 0.0; main_due_b = 0.0;

        for (step = 1; step <= steps; step++) begin
            #(step_ns);
            now_ns = $realtime - t_run0;
            t_s    = now_ns * 1e-9;
            cycle_step = step % cycle_steps;

            // Source: amplitude servo on the crest of each whole cycle, read a quarter cycle in.
            // It holds while the field builds up, so it does not wind up on the low crests.
            if (cycle_step == cycle_steps / 4 && t_s >= field_rise_s) begin
                trim += servo_gain * (vpk - crest);
            end
            amplitude = amp_ratio * vpk + trim;
            if (amplitude < 0.85 * amp_ratio * vpk) amplitude = 0.85 * amp_ratio * vpk;
            if (amplitude > 1.3 * amp_ratio * vpk)  amplitude = 1.3 * amp_ratio * vpk;
            source_v = amplitude * ((t_s < field_rise_s) ? t_s / field_rise_s : 1.0)
                       * $sin(2.0 * 3.14159265358979 * freq_hz * t_s);

            // gate drives on the comparators' outputs of the last step
            gate_drive(raw_a, big_a, vinn, now_ns, armed_a, q_a, q_since_a, main_en_a,
                       lead_a, lead_target_a, lead_due_a, main_a, main_target_a, main_due_a);
            gate_drive(raw_b, big_b, vinp, now_ns, armed_b, q_b, q_since_b, main_en_b,
                       lead_b, lead_target_b, lead_due_b, main_b, main_target_b, main_due_b);

            // pins, then the rail
            if (step > measure_from) main_joins += (main_a && !main_was_a) + (main_b && !main_was_b);
            main_was_a = main_a;
            main_was_b = main_b;
            solve_pins();
            load_i = iload * (1.0 - $exp(-vr / load_knee_v));
            if (step == measure_from + 1) figures.start(t_s - dt, vr, measure_cycles);
            vr += dt / cout_f * (rail_in_i - load_i - irail_a);
            if (step > measure_from)
                figures.add(t_s, dt, vr, vinp - vinn, coil_i, load_i, rail_in_i);
            if (cycle_step == cycle_steps / 4) crest = 0.0;
            if (vinp - vinn > crest) crest = vinp - vinn;
            if (vinn - vinp > crest) crest = vinn - vinp;

            vin_a_mv = 1e3 * (vinp - vr);
            vin_b_mv = 1e3 * (vinn - vr);

            // waveforms of the measured cycles, when asked for
            if (trace != 0 && step > measure_from)
                $fdisplay(trace, "%.6e %.6e %.6e %.6e %.6e %.6e %0d %0d %0d %0d %0d %0d", t_s, source_v,
                          vinp, vinn, vr, coil_i, lead_a, main_a, raw_a, big_a, lead_b, main_b);
        end
        if (trace != 0) $fclose(trace);

        figures.report();
        $display("code_a = %0d", code_a);
        $display("code_b = %0d", code_b);
        $display("amplitude_v = %.6g", amplitude);
        $display("main_joins = %0d", main_joins);
        $display("half_cycles = %0d", 2 * measure_cycles);
        $display("newton_failures = %0d", newton_failures);
        $display("newton_per_step = %.4g", 1.0 * newton_iterations / steps);
        $finish;
    end

    // Both comparators share the block runs' timing; only their offsets differ.
    task automatic set_comparator_timing();
        cmp_a.step_mv = step_mv;            cmp_b.step_mv = step_mv;
        cmp_a.delay_on_ns = delay_on_ns;    cmp_b.delay_on_ns = delay_on_ns;
        cmp_a.delay_off_ns = delay_off_ns;  cmp_b.delay_off_ns = delay_off_ns;
        cmp_a.charge_on_mv_ns = charge_on_mv_ns;   cmp_b.charge_on_mv_ns = charge_on_mv_ns;
        cmp_a.charge_off_mv_ns = charge_off_mv_ns; cmp_b.charge_off_mv_ns = charge_off_mv_ns;
        det_a.step_mv = 0.0;                det_b.step_mv = 0.0;
        det_a.delay_on_ns = big_delay_ns;   det_b.delay_on_ns = big_delay_ns;
        det_a.delay_off_ns = 0.0;           det_b.delay_off_ns = 0.0;
        det_a.charge_on_mv_ns = big_charge_mv_ns; det_b.charge_on_mv_ns = big_charge_mv_ns;
        det_a.charge_off_mv_ns = 0.0;       det_b.charge_off_mv_ns = 0.0;
    endtask

endmodule


// Start-up calibration of both comparators by the logic itself (rtl/cal_ctrl.sv), one
// mismatch draw after another. Each line of the offset file holds one draw's untrimmed
// offsets (mV), and every draw prints the codes that the search chose and the trip points
// that they leave.
module crossrect_calibration;

    real step_mv = 1.5, delay_on_ns = 5.0, delay_off_ns = 10.0;
    real charge_on_mv_ns = 0.0, charge_off_mv_ns = 0.0;

    real        shorted_mv = 0.0;
    logic       clk = 1'b0, en = 1'b1, por_n = 1'b0, bias_ok = 1'b0;
    logic       raw_a, raw_b, en_b, cal_a, cal_b, act, active;
    logic [4:0] trim_a, trim_b;

    comparator_model cmp_a (.vin_mv(shorted_mv), .cal(cal_a), .biased(en_b), .code(trim_a), .raw(raw_a));
    comparator_model cmp_b (.vin_mv(shorted_mv), .cal(cal_b), .biased(en_b), .code(trim_b), .raw(raw_b));

    cal_ctrl logic_core (
        .clk(clk), .en(en), .por_n(por_n), .bias_ok(bias_ok), .raw_a(raw_a), .raw_b(raw_b),
        .en_b(en_b), .cal_a(cal_a), .cal_b(cal_b), .trim_a(trim_a), .trim_b(trim_b),
        .act(act), .active(active)
    );

    // 4 MHz
    always #125 clk = ~clk;

    initial begin : draws
        string  path, line;
        integer handle, count, draw, failures, wait_clocks;
        real    offset_a, offset_b;

        if (!$value$plusargs("offsets=%s", path)) $fatal(1, "crossrect_calibration: no +offsets=FILE");
        void'($value$plusargs("step_mv=%f", step_mv));
        void'($value$plusargs("delay_on_ns=%f", delay_on_ns));
        void'($value$plusargs("delay_off_ns=%f", delay_off_ns));
        void'($value$plusargs("charge_on_mv_ns=%f", charge_on_mv_ns));
        void'($value$plusargs("charge_off_mv_ns=%f", charge_off_mv_ns));
        begin : timing
            cmp_a.step_mv = step_mv;                  cmp_b.step_mv = step_mv;
            cmp_a.delay_on_ns = delay_on_ns;          cmp_b.delay_on_ns = delay_on_ns;
            cmp_a.delay_off_ns = delay_off_ns;        cmp_b.delay_off_ns = delay_off_ns;
            cmp_a.charge_on_mv_ns = charge_on_mv_ns;  cmp_b.charge_on_mv_ns = charge_on_mv_ns;
            cmp_a.charge_off_mv_ns = charge_off_mv_ns; cmp_b.charge_off_mv_ns = charge_off_mv_ns;
        end

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "crossrect_calibration: cannot open %s", path);
        draw = 0;
        failures = 0;
        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            if (count <= 0) continue;
            if ($sscanf(line, "%f %f", offset_a, offset_b) != 2) begin
                $display("crossrect_calibration: garbled line: %s", line);
                failures += 1;
                continue;
            end

            // power-up reset, then the whole sequence up to act
            por_n = 1'b0;
            bias_ok = 1'b0;
            cmp_a.offset_mv = offset_a;
            cmp_b.offset_mv = offset_b;
            #1000;
            bias_ok = 1'b1;
            por_n = 1'b1;
            for (wait_clocks = 0; wait_clocks < 400 && !act; wait_clocks++) @(posedge clk);

            if (act) $display("draw %0d %0d %0d %.6g %.6g", draw, trim_a, trim_b, cmp_a.trip_mv, cmp_b.trip_mv);
            else begin
                $display("draw %0d never reached act", draw);
                failures += 1;
            end
            draw += 1;
        end
        $fclose(handle);
        $display("draws = %0d", draw);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
