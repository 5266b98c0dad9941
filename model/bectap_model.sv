// Real-number model of the Bectap port: switches with their slow gate lines and
// open phases, BUS parked while every path is open, a slew-limited two-pole
// follower with its trimmed offset and wake-up, and the protection resistor into
// the tester. Each section is advanced by its exact exponential over an interval in
// which its coefficients are held. Intervals start short at every input edge and
// grow while nothing moves. Every circuit parameter comes from the file named by
// +bectap_params, which benches/model_params.py writes from block runs.
`timescale 1ns / 1ps

module bectap_model #(
    parameter real SOURCE_OHM    = 10.0e3,
    parameter real TESTER_OHM    = 100.0,
    parameter real TESTER_FARAD  = 20.0e-12,
    parameter real TESTER_LOAD   = 1.0e6,
    parameter real RELAY_OHM     = 1.0,
    parameter real SHORTEST_STEP = 1.0e-9,
    // A settling record interpolates the pad between intervals, so the longest one
    // stays well under the loop's slowest tail.
    parameter real LONGEST_STEP  = 100.0e-9,
    parameter real NODE_MOVE     = 30.0e-3,
    parameter real LINE_MOVE     = 100.0e-3,
    parameter real BUS_TOLERANCE = 10.0e-6,
    // A BUS that moves by less than this keeps its switches as they were.
    parameter real BUS_STILL     = 1.0e-3
) (
    input  real        node0,
    input  real        node1,
    input  real        node2,
    input  real        node3,
    input  logic [3:0] sel,
    input  logic       byp,
    input  logic       buf_en,
    input  logic       force_on,
    input  real        force_v,
    input  logic [6:0] trim,
    output real        pad
);

    localparam int  PATHS = 5;          // four channels, then the bypass
    localparam int  BANDS = 8;
    localparam real PI    = 3.14159265358979;
    localparam real TIME_SLACK = 1.0e-15;

    // Parameters from the block runs
    // vccd is the corner's logic supply, which is also the LDO rail on IN3.
    real vdda, vccd;
    real nmos_vt0, nmos_body;
    real switch_gn, switch_gp, switch_vtp;
    real bypass_gn, bypass_gp, bypass_vtp;
    real park_ohm, protect_ohm, bus_farad;
    real on_close_delay, on_close_tau, onb_close_delay, onb_close_tau, open_fall_delay;
    real on_open_delay, on_open_tau, onb_open_delay, onb_open_tau, open_rise_delay;
    localparam int LEVELS = 3;
    real inject_volts [LEVELS];
    real inject_farad [LEVELS][BANDS];
    real buffer_offset, buffer_slew_up, buffer_slew_down;
    real buffer_unity_hz, buffer_pole2_hz, buffer_out_min, buffer_pull_up;
    real buffer_stage_on, buffer_float_share, buffer_hold_tau;
    localparam int RESTS = 12;
    real buffer_rest [RESTS];
    real trim_step;

    localparam int MOST_PARAMETERS = 96;
    string parameter_name [MOST_PARAMETERS];
    real   parameter_value [MOST_PARAMETERS];
    int    parameter_count = 0;

    function automatic real lookup(input string name);
        for (int index = 0; index < parameter_count; index++)
            if (parameter_name[index] == name)
                return parameter_value[index];
        $fatal(1, "bectap_model: parameter %s missing from the file", name);
        return 0.0;
    endfunction

    task automatic load_parameters();
        string path, line, name;
        int    handle, fields;
        real   value;

        if (!$value$plusargs("bectap_params=%s", path))
            $fatal(1, "bectap_model: no +bectap_params=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "bectap_model: cannot open %s", path);
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                $fatal(1, "bectap_model: unreadable line in %s: %s", path, line);
            if (parameter_count == MOST_PARAMETERS)
                $fatal(1, "bectap_model: more than %0d parameters in %s", MOST_PARAMETERS, path);
            parameter_name[parameter_count]  = name;
            parameter_value[parameter_count] = value;
            parameter_count++;
        end
        $fclose(handle);

        vdda              = lookup("vdda");
        vccd              = lookup("vccd");
        nmos_vt0          = lookup("nmos_vt0");
        nmos_body         = lookup("nmos_body");
        switch_gn         = lookup("switch_gn");
        switch_gp         = lookup("switch_gp");
        switch_vtp        = lookup("switch_vtp");
        bypass_gn         = lookup("bypass_gn");
        bypass_gp         = lookup("bypass_gp");
        bypass_vtp        = lookup("bypass_vtp");
        park_ohm          = lookup("park_ohm");
        protect_ohm       = lookup("protect_ohm");
        bus_farad         = lookup("bus_farad");
        on_close_delay    = lookup("on_close_delay");
        on_close_tau      = lookup("on_close_tau");
        onb_close_delay   = lookup("onb_close_delay");
        onb_close_tau     = lookup("onb_close_tau");
        open_fall_delay   = lookup("open_fall_delay");
        on_open_delay     = lookup("on_open_delay");
        on_open_tau       = lookup("on_open_tau");
        onb_open_delay    = lookup("onb_open_delay");
        onb_open_tau      = lookup("onb_open_tau");
        open_rise_delay   = lookup("open_rise_delay");
        foreach (inject_volts[level]) begin
            string prefix;
            prefix = (level == 0) ? "inject_low" : (level == 1) ? "inject_mid" : "inject_high";
            inject_volts[level] = lookup({prefix, "_v"});
            for (int band = 0; band < BANDS; band++)
                inject_farad[level][band] = lookup($sformatf("%s_farad_%0d", prefix, band));
        end
        if (!(inject_volts[0] < inject_volts[1] && inject_volts[1] < inject_volts[2]))
            $fatal(1, "bectap_model: injection levels in %s are not in order", path);
        buffer_offset     = lookup("buffer_offset");
        buffer_slew_up    = lookup("buffer_slew_up");
        buffer_slew_down  = lookup("buffer_slew_down");
        buffer_unity_hz   = lookup("buffer_unity_hz");
        buffer_pole2_hz   = lookup("buffer_pole2_hz");
        buffer_out_min    = lookup("buffer_out_min");
        buffer_stage_on    = lookup("buffer_stage_on");
        buffer_float_share = lookup("buffer_float_share");
        buffer_hold_tau    = lookup("buffer_hold_tau");
        buffer_pull_up     = lookup("buffer_pull_up");
        foreach (buffer_rest[point])
            buffer_rest[point] = lookup($sformatf("buffer_rest_%0d", point));
        trim_step         = lookup("trim_step_mv") * 1.0e-3;

        if (vdda <= 0.0 || vccd <= 0.0 || bus_farad <= 0.0 || park_ohm <= 0.0 || protect_ohm <= 0.0
            || on_close_tau <= 0.0 || onb_close_tau <= 0.0 || on_open_tau <= 0.0 || onb_open_tau <= 0.0
            || buffer_slew_up <= 0.0 || buffer_slew_down <= 0.0 || buffer_unity_hz <= 0.0
            || buffer_pole2_hz <= 0.0 || buffer_pull_up <= 0.0 || buffer_stage_on <= 0.0
            || buffer_float_share <= 0.0 || buffer_hold_tau <= 0.0)
            $fatal(1, "bectap_model: a parameter in %s is not positive", path);
        if (trim_step == 0.0)
            $fatal(1, "bectap_model: the trim step in %s is zero", path);
    endtask

    // Switch law: NMOS and PMOS in triode, each from the lower or upper terminal
    // The NMOS threshold rises with its source, so a closing NMOS charges BUS as a
    // follower of its slow gate.
    function automatic real switch_conductance(input real on, input real onb, input real a,
                                               input real b, input real gn, input real gp,
                                               input real vtp);
        real lower, upper, n_drive, p_drive;
        lower = (a < b) ? a : b;
        upper = (a < b) ? b : a;
        n_drive = on - lower - nmos_vt0 - nmos_body * lower;
        p_drive = upper - onb - vtp;
        return gn * ((n_drive > 0.0) ? n_drive : 0.0) + gp * ((p_drive > 0.0) ? p_drive : 0.0);
    endfunction

    function automatic real bypass_path_ohm(input real volts);
        return 1.0 / switch_conductance(vdda, 0.0, volts, volts, switch_gn, switch_gp, switch_vtp)
             + 1.0 / switch_conductance(vdda, 0.0, volts, volts, bypass_gn, bypass_gp, bypass_vtp)
             + protect_ohm + TESTER_OHM;
    endfunction

    function automatic real in_series(input real g1, input real g2);
        return (g1 > 0.0 && g2 > 0.0) ? g1 * g2 / (g1 + g2) : 0.0;
    endfunction

    // Injected charge against ONB, in bands, between the input levels of the runs
    function automatic real injection_farad(input real onb, input real volts);
        int  band, level;
        real share;
        band = int'($floor(onb / vdda * BANDS));
        if (band < 0)
            band = 0;
        if (band > BANDS - 1)
            band = BANDS - 1;
        level = (volts < inject_volts[1]) ? 0 : 1;
        share = (volts - inject_volts[level]) / (inject_volts[level + 1] - inject_volts[level]);
        if (share < 0.0)
            share = 0.0;
        if (share > 1.0)
            share = 1.0;
        return inject_farad[level][band] + share * (inject_farad[level + 1][band] - inject_farad[level][band]);
    endfunction

    // The input pair's current saturates as tanh of its input, which sets both the
    // slew rate and the soft end of a slew.
    function automatic real tanh_of(input real x);
        real e;
        if (x > 20.0)
            return 1.0;
        if (x < -20.0)
            return -1.0;
        e = $exp(2.0 * x);
        return (e - 1.0) / (e + 1.0);
    endfunction

    // STAGE1 of a buffer long off, where the off devices' leakage holds it, against
    // PADI over 0 to VDDA
    function automatic real rest_level(input real volts);
        real place, share;
        int  point;
        place = volts / vdda * (RESTS - 1);
        if (place <= 0.0)
            return buffer_rest[0];
        if (place >= RESTS - 1)
            return buffer_rest[RESTS - 1];
        point = int'($floor(place));
        share = place - point;
        return buffer_rest[point] + share * (buffer_rest[point + 1] - buffer_rest[point]);
    endfunction

    // Sign and magnitude, TRIM[6] the sign
    function automatic real trim_offset(input logic [6:0] code);
        real size;
        size = real'(code[5:0]) * trim_step;
        return code[6] ? -size : size;
    endfunction

    // Exact sections over one interval
    function automatic real lag(input real value, input real goal, input real tau, input real span);
        return goal + (value - goal) * $exp(-span / tau);
    endfunction

    // A lag whose goal moves at a steady rate through the interval
    function automatic real lag_of_ramp(input real value, input real goal, input real rate,
                                        input real tau, input real span);
        return goal + rate * (span - tau) + (value - goal + rate * tau) * $exp(-span / tau);
    endfunction

    // Two coupled sections, d' = A d, by the exponential of A
    // With h the half trace and r the half distance of the eigenvalues,
    // exp(A t) = exp(h t) (cosh(r t) I + sinh(r t) / r (A - h I)), with cos and sin
    // when the eigenvalues are a complex pair.
    task automatic decay_pair(input real a11, input real a12, input real a21, input real a22,
                              input real span, inout real d1, inout real d2);
        real half_trace, split, root, even, odd, early, late, first, second;
        half_trace = 0.5 * (a11 + a22);
        split      = 0.25 * (a11 - a22) * (a11 - a22) + a12 * a21;
        root       = $sqrt(split < 0.0 ? -split : split);
        if (root * span < 1.0e-6) begin
            even = $exp(half_trace * span);
            odd  = even * span;
        end else if (split > 0.0) begin
            early = $exp((half_trace + root) * span);
            late  = $exp((half_trace - root) * span);
            even  = 0.5 * (early + late);
            odd   = 0.5 * (early - late) / root;
        end else begin
            even = $exp(half_trace * span) * $cos(root * span);
            odd  = $exp(half_trace * span) * $sin(root * span) / root;
        end
        first  = even * d1 + odd * ((a11 - half_trace) * d1 + a12 * d2);
        second = even * d2 + odd * (a21 * d1 + (a22 - half_trace) * d2);
        d1 = first;
        d2 = second;
    endtask

    // State
    real on_line [PATHS], onb_line [PATHS], edge_time [PATHS];
    bit  made [PATHS], open_phase [PATHS];
    real in_node [4], bus, padi, tester;
    real stage, output_v;
    bit  enabled;

    // Inputs as they were taken at the last edge
    real node_source [4], offset_volts, relay_volts;
    bit  relay;

    // Solver: the time solved to, and the length of the next interval
    real  solved = 0.0, interval;
    bit   started = 1'b0;
    event input_edge;

    // Trial of one interval
    real next_on [PATHS], next_onb [PATHS], next_in [4];
    real next_bus, next_padi, next_tester, next_stage, next_output;
    real moved;

    // Buffer: the slew-limited first stage into the output pole
    // stage is STAGE1 referred to the output, the level to which a wake pulls the
    // output back. The first stage's rate is taken as linear about the interval's
    // start, so the loop is two coupled linear sections. Deep in a slew the rate is
    // constant, and the output lags a ramp. The output stage lifts the pad no faster
    // than M7 charges it, which only a wake from a held STAGE1 asks of it.
    task automatic advance_buffer(input real target, input real span);
        real unity, pole2, error, slew, rate, gain, level, d1, d2;
        unity = 2.0 * PI * buffer_unity_hz;
        pole2 = 2.0 * PI * buffer_pole2_hz;
        error = target - output_v;
        slew  = (error > 0.0) ? buffer_slew_up : buffer_slew_down;
        rate  = slew * tanh_of(unity * error / slew);
        gain  = unity * (1.0 - (rate / slew) * (rate / slew));

        if (gain < 1.0e-9 * unity) begin
            next_stage  = stage + rate * span;
            next_output = lag_of_ramp(output_v, stage, rate, 1.0 / pole2, span);
        end else begin
            level = output_v + rate / gain;
            d1 = stage - level;
            d2 = output_v - level;
            decay_pair(0.0, -gain, pole2, -pole2, span, d1, d2);
            next_stage  = level + d1;
            next_output = level + d2;
        end
        if (next_output > output_v + buffer_pull_up * span)
            next_output = output_v + buffer_pull_up * span;
        if (next_stage > vdda)
            next_stage = vdda;
        if (next_stage < buffer_out_min)
            next_stage = buffer_out_min;
    endtask

    // Switches for a BUS voltage, and the rest of BUS's paths as a Norton source
    // A path in its open phase has both gates at their off rails and conducts nothing.
    real path_g [PATHS], injected [4], side_g, side_v;
    bit  parked;

    function automatic void load_switches(input real bus_volts);
        real channel_g;
        side_g = parked ? 1.0 / park_ohm : 0.0;
        side_v = 0.0;
        for (int path = 0; path < 4; path++) begin
            path_g[path] = open_phase[path] ? 0.0
                         : switch_conductance(0.5 * (on_line[path] + next_on[path]),
                                              0.5 * (onb_line[path] + next_onb[path]),
                                              in_node[path], bus_volts, switch_gn, switch_gp, switch_vtp);
            channel_g = in_series(path_g[path], 1.0 / SOURCE_OHM);
            side_v    = side_v + channel_g * (node_source[path] + injected[path] * SOURCE_OHM);
            side_g    = side_g + channel_g;
        end
        if (side_g > 0.0)
            side_v = side_v / side_g;
        path_g[4] = open_phase[4] ? 0.0
                  : switch_conductance(0.5 * (on_line[4] + next_on[4]), 0.5 * (onb_line[4] + next_onb[4]),
                                       bus_volts, padi, bypass_gn, bypass_gp, bypass_vtp);
    endfunction

    // BUS after the interval with the switches as they are at a given BUS voltage
    // PADI pulls it through the bypass, from the buffer or from the tester.
    function automatic real bus_after(input real bus_volts, input real span);
        real pull_g, pull_v, sum_g;
        load_switches(bus_volts);
        pull_g = enabled ? path_g[4] : in_series(path_g[4], 1.0 / (protect_ohm + TESTER_OHM));
        pull_v = enabled ? padi : tester;
        sum_g  = side_g + pull_g;
        if (sum_g <= 0.0)
            return bus;
        return lag(bus, (side_g * side_v + pull_g * pull_v) / sum_g, bus_farad / sum_g, span);
    endfunction

    // BUS is a few hundred fF behind switches whose conductance moves with it, so a
    // BUS that moves is solved with the switches at its end value. That value lies
    // between BUS and every voltage that pulls it, and false position finds it there.
    task automatic solve_bus(input real span);
        real low, high, low_miss, high_miss, guess, miss;
        int  kept_side;
        guess = bus_after(bus, span);
        if (guess - bus < BUS_STILL && bus - guess < BUS_STILL) begin
            next_bus = guess;
            return;
        end
        miss = bus_after(guess, span) - guess;
        if (miss < BUS_TOLERANCE && miss > -BUS_TOLERANCE) begin
            next_bus = guess + miss;
            return;
        end

        low  = (bus < 0.0) ? bus : 0.0;
        high = (bus > vdda) ? bus : vdda;
        for (int channel = 0; channel < 4; channel++) begin
            guess = node_source[channel] + injected[channel] * SOURCE_OHM;
            low   = (guess < low) ? guess : low;
            high  = (guess > high) ? guess : high;
        end
        low       = (tester < low) ? tester : low;
        high      = (tester > high) ? tester : high;
        low_miss  = bus_after(low, span) - low;
        high_miss = bus_after(high, span) - high;
        guess     = low;
        miss      = low_miss;
        kept_side = 0;
        for (int iteration = 0; iteration < 60 && high - low > BUS_TOLERANCE && low_miss > high_miss;
             iteration++) begin
            guess = (low * high_miss - high * low_miss) / (high_miss - low_miss);
            miss  = bus_after(guess, span) - guess;
            if (miss < BUS_TOLERANCE && miss > -BUS_TOLERANCE)
                break;
            // Illinois step: a side kept twice has its miss halved.
            if (miss > 0.0) begin
                low      = guess;
                low_miss = miss;
                if (kept_side == 1)
                    high_miss = 0.5 * high_miss;
                kept_side = 1;
            end else begin
                high      = guess;
                high_miss = miss;
                if (kept_side == -1)
                    low_miss = 0.5 * low_miss;
                kept_side = -1;
            end
        end
        next_bus = guess + miss;
    endtask

    function automatic real larger(input real so_far, input real change, input real allowance);
        real size;
        size = ((change < 0.0) ? -change : change) / allowance;
        return (size > so_far) ? size : so_far;
    endfunction

    task automatic try_interval(input real span);
        real since, series_g, relay_g, source_g, source_v, source_rate, total_g;

        // Gate lines, and the charge that each channel's ONB puts on its input
        for (int path = 0; path < PATHS; path++) begin
            since          = solved - edge_time[path];
            next_on[path]  = on_line[path];
            next_onb[path] = onb_line[path];
            if (!open_phase[path] && made[path]) begin
                if (since >= on_close_delay - TIME_SLACK)
                    next_on[path] = lag(on_line[path], vdda, on_close_tau, span);
                if (since >= onb_close_delay - TIME_SLACK)
                    next_onb[path] = lag(onb_line[path], 0.0, onb_close_tau, span);
            end else if (!open_phase[path]) begin
                if (since >= on_open_delay - TIME_SLACK)
                    next_on[path] = lag(on_line[path], 0.0, on_open_tau, span);
                if (since >= onb_open_delay - TIME_SLACK)
                    next_onb[path] = lag(onb_line[path], vdda, onb_open_tau, span);
            end
        end
        for (int channel = 0; channel < 4; channel++)
            injected[channel] = (next_onb[channel] == onb_line[channel]) ? 0.0
                              : injection_farad(0.5 * (onb_line[channel] + next_onb[channel]), node_source[channel])
                                * (next_onb[channel] - onb_line[channel]) / span;

        // BUS, then the inputs behind their sources
        parked = 1'b1;
        for (int path = 0; path < PATHS; path++)
            parked &= open_phase[path];
        solve_bus(span);
        for (int channel = 0; channel < 4; channel++)
            next_in[channel] = (node_source[channel] / SOURCE_OHM + injected[channel]
                                + path_g[channel] * next_bus)
                             / (1.0 / SOURCE_OHM + path_g[channel]);

        // Buffer, and the tester behind the protection
        series_g = 1.0 / (protect_ohm + TESTER_OHM);
        relay_g  = relay ? 1.0 / RELAY_OHM : 0.0;
        if (enabled) begin
            advance_buffer(0.5 * (bus + next_bus) + offset_volts, span);
            next_padi   = next_output;
            source_g    = series_g;
            source_v    = padi;
            source_rate = (next_padi - padi) / span;
        end else begin
            // The tester sees BUS's own paths in series with the bypass.
            source_g    = in_series(in_series(side_g, path_g[4]), series_g);
            source_v    = side_v;
            source_rate = 0.0;
        end
        total_g     = source_g + relay_g + 1.0 / TESTER_LOAD;
        next_tester = lag_of_ramp(tester, (source_g * source_v + relay_g * relay_volts) / total_g,
                                  source_g * source_rate / total_g, TESTER_FARAD / total_g, span);

        // An off buffer's output is PADI, and STAGE1 follows PADI by Cc's share until
        // the bypass's gate pulls it to VSS.
        if (!enabled) begin
            next_padi   = (path_g[4] * next_bus + series_g * next_tester) / (path_g[4] + series_g);
            next_output = next_padi;
            next_stage  = stage + (1.0 - buffer_float_share) * (next_padi - padi);
            if (0.5 * (on_line[4] + next_on[4]) > nmos_vt0)
                next_stage = next_padi + buffer_stage_on
                           - lag(next_padi + buffer_stage_on - next_stage, 0.0, buffer_hold_tau, span);
        end

        // Largest move against its allowance
        moved = 0.0;
        for (int path = 0; path < PATHS; path++) begin
            moved = larger(moved, next_on[path] - on_line[path], LINE_MOVE);
            moved = larger(moved, next_onb[path] - onb_line[path], LINE_MOVE);
        end
        for (int channel = 0; channel < 4; channel++)
            moved = larger(moved, next_in[channel] - in_node[channel], NODE_MOVE);
        moved = larger(moved, next_bus - bus, NODE_MOVE);
        moved = larger(moved, next_padi - padi, NODE_MOVE);
        moved = larger(moved, next_tester - tester, NODE_MOVE);
        moved = larger(moved, next_stage - stage, NODE_MOVE);
    endtask

    task automatic keep_interval();
        for (int path = 0; path < PATHS; path++) begin
            on_line[path]  = next_on[path];
            onb_line[path] = next_onb[path];
        end
        for (int channel = 0; channel < 4; channel++)
            in_node[channel] = next_in[channel];
        bus      = next_bus;
        padi     = next_padi;
        tester   = next_tester;
        stage    = next_stage;
        output_v = next_output;
    endtask

    // Times after each edge at which a gate line starts to move or an open phase turns
    function automatic real next_turn();
        real soonest, turn;
        soonest = solved + LONGEST_STEP;
        for (int path = 0; path < PATHS; path++)
            for (int index = 0; index < 3; index++) begin
                turn = edge_time[path] + turn_delay(made[path], index);
                if (turn > solved + TIME_SLACK && turn < soonest)
                    soonest = turn;
            end
        return soonest;
    endfunction

    function automatic real turn_delay(input bit closing, input int index);
        if (closing)
            return (index == 0) ? on_close_delay : (index == 1) ? onb_close_delay : open_fall_delay;
        return (index == 0) ? on_open_delay : (index == 1) ? onb_open_delay : open_rise_delay;
    endfunction

    // Open phases at their turns, and short intervals from any turn
    // An open phase clamps its lines to their off rails, which ends the slow tails.
    task automatic take_turns();
        real since;
        for (int path = 0; path < PATHS; path++) begin
            since = solved - edge_time[path];
            for (int index = 0; index < 3; index++)
                if (since > turn_delay(made[path], index) - TIME_SLACK
                    && since < turn_delay(made[path], index) + TIME_SLACK)
                    interval = SHORTEST_STEP;
            if (made[path] && since >= open_fall_delay - TIME_SLACK)
                open_phase[path] = 1'b0;
            if (!made[path] && since >= open_rise_delay - TIME_SLACK)
                open_phase[path] = 1'b1;
            if (open_phase[path]) begin
                on_line[path]  = 0.0;
                onb_line[path] = vdda;
            end
        end
    endtask

    // Solve up to a time, one interval after another
    // An interval that moves a node or a line by more than its allowance is tried
    // again at half its length, and one that moves little lets the next one double.
    task automatic advance_to(input real target);
        real span, turn;
        while (solved < target - TIME_SLACK) begin
            span = (interval < target - solved) ? interval : target - solved;
            turn = next_turn();
            if (span > turn - solved)
                span = turn - solved;
            try_interval(span);
            if (moved > 1.0 && span > SHORTEST_STEP) begin
                interval = 0.5 * span;
                continue;
            end
            keep_interval();
            solved = solved + span;
            if (moved < 0.25 && span > 0.999 * interval) begin
                interval = (moved < 0.05) ? 4.0 * span : 2.0 * span;
                if (interval > LONGEST_STEP)
                    interval = LONGEST_STEP;
            end
            take_turns();
        end
        pad = tester;
    endtask

    // Inputs at an edge
    task automatic take_inputs();
        logic [PATHS-1:0] request;
        request = {byp, sel};
        for (int path = 0; path < PATHS; path++)
            if (request[path] !== 1'bx && request[path] != made[path]) begin
                made[path]      = request[path];
                edge_time[path] = solved;
            end
        node_source[0] = node0;
        node_source[1] = node1;
        node_source[2] = node2;
        node_source[3] = node3;
        relay          = force_on === 1'b1;
        relay_volts    = force_v;
        offset_volts   = buffer_offset + trim_offset(trim);
        enabled        = buf_en === 1'b1;
        if (solved == 0.0)
            operating_point();
    endtask

    // Inputs at time zero set the operating point, as the transistors' initial
    // solution does: BUS parked, the pad at the tester's force, and a buffer that
    // has been off for good, with STAGE1 at its rest.
    task automatic operating_point();
        bus    = 0.0;
        tester = relay ? relay_volts * TESTER_LOAD / (TESTER_LOAD + RELAY_OHM) : 0.0;
        padi   = tester;
        for (int channel = 0; channel < 4; channel++)
            in_node[channel] = node_source[channel];
        output_v = padi;
        stage    = padi - (rest_level(padi) - buffer_stage_on);
        pad      = tester;
    endtask

    initial begin
        load_parameters();
        for (int path = 0; path < PATHS; path++) begin
            on_line[path]    = 0.0;
            onb_line[path]   = vdda;
            edge_time[path]  = -1.0;
            made[path]       = 1'b0;
            open_phase[path] = 1'b1;
        end
        interval = SHORTEST_STEP;
        take_inputs();
        started = 1'b1;

        // Wake at the end of each interval, or at once on an input edge
        forever begin
            fork
                #(interval * 1.0e9);
                @(input_edge);
            join_any
            disable fork;
            advance_to($realtime * 1.0e-9);
        end
    end

    always @(sel, byp, buf_en, trim, force_on, force_v, node0, node1, node2, node3, buffer_offset)
        if (started) begin
            advance_to($realtime * 1.0e-9);
            take_inputs();
            interval = SHORTEST_STEP;
            -> input_edge;
        end

endmodule
