// Real-number model of the Bectap port: switches with their slow gate lines and
// open phases, BUS parked while every path is open, a slew-limited two-pole
// follower with its trimmed offset and wake-up, and the protection resistor into
// the tester. Bus B joins an input to PADS, unbuffered, through its own slower
// switches, park, path switch and protection. Each section is advanced by its exact
// exponential over an interval in which its coefficients are held. Intervals start
// short at every input edge and grow while nothing moves. Every circuit parameter
// comes from the file named by +bectap_params, which benches/model_params.py writes
// from block runs.
`timescale 1ns / 1ps

module bectap_model #(
    parameter real SOURCE_OHM    = 10.0e3,
    parameter real TESTER_OHM    = 100.0,
    parameter real TESTER_FARAD  = 20.0e-12,
    parameter real TESTER_LOAD   = 1.0e6,
    parameter real PADS_LOAD     = 100.0e6,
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
    input  logic [3:0] selb,
    input  logic       pathb,
    input  logic       pads_force_on,
    input  real        pads_force_v,
    output real        pad,
    output real        pads
);

    // Paths: bus A's four channels and bypass, then bus B's four channels and path switch
    localparam int  PATHS = 10;
    localparam int  BYPASS = 4;
    localparam int  FIRST_B = 5;
    localparam int  PATH_B = 9;
    localparam int  BUS_A = 0;
    localparam int  BUS_B = 1;
    // Gate lines of bus A's bits, of bus B's channel bits and of the path switch's bit
    localparam int  KINDS = 3;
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
    real busb_switch_gn, busb_switch_gp, busb_switch_vtp;
    real busb_path_gn, busb_path_gp, busb_path_vtp;
    real busb_park_ohm, busb_farad;
    real on_close_delay [KINDS], on_close_tau [KINDS], onb_close_delay [KINDS], onb_close_tau [KINDS];
    real on_open_delay [KINDS], on_open_tau [KINDS], onb_open_delay [KINDS], onb_open_tau [KINDS];
    real open_fall_delay [KINDS], open_rise_delay [KINDS];
    localparam int LEVELS = 3;
    real inject_volts [LEVELS];
    real inject_farad [LEVELS][BANDS];
    real buffer_offset, buffer_slew_up, buffer_slew_down;
    real buffer_unity_hz, buffer_pole2_hz, buffer_out_min, buffer_pull_up;
    real buffer_stage_on, buffer_float_share, buffer_hold_tau;
    localparam int RESTS = 12;
    real buffer_rest [RESTS];
    real trim_step;

    localparam int MOST_PARAMETERS = 128;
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
        busb_switch_gn    = lookup("busb_switch_gn");
        busb_switch_gp    = lookup("busb_switch_gp");
        busb_switch_vtp   = lookup("busb_switch_vtp");
        busb_path_gn      = lookup("busb_path_gn");
        busb_path_gp      = lookup("busb_path_gp");
        busb_path_vtp     = lookup("busb_path_vtp");
        busb_park_ohm     = lookup("busb_park_ohm");
        busb_farad        = lookup("busb_farad");
        foreach (on_close_delay[kind]) begin
            string prefix;
            prefix = (kind == 0) ? "" : (kind == 1) ? "busb_" : "busb_path_";
            on_close_delay[kind]  = lookup({prefix, "on_close_delay"});
            on_close_tau[kind]    = lookup({prefix, "on_close_tau"});
            onb_close_delay[kind] = lookup({prefix, "onb_close_delay"});
            onb_close_tau[kind]   = lookup({prefix, "onb_close_tau"});
            on_open_delay[kind]   = lookup({prefix, "on_open_delay"});
            on_open_tau[kind]     = lookup({prefix, "on_open_tau"});
            onb_open_delay[kind]  = lookup({prefix, "onb_open_delay"});
            onb_open_tau[kind]    = lookup({prefix, "onb_open_tau"});
            if (on_close_tau[kind] <= 0.0 || onb_close_tau[kind] <= 0.0 || on_open_tau[kind] <= 0.0
                || onb_open_tau[kind] <= 0.0)
                $fatal(1, "bectap_model: a %sgate line in %s has no positive time constant", prefix, path);
        end
        // The path switch has no open phase of its own that the port shows, so its
        // lines are clamped on bus B's channel phases.
        open_fall_delay[0] = lookup("open_fall_delay");
        open_rise_delay[0] = lookup("open_rise_delay");
        open_fall_delay[1] = lookup("busb_open_fall_delay");
        open_rise_delay[1] = lookup("busb_open_rise_delay");
        open_fall_delay[2] = open_fall_delay[1];
        open_rise_delay[2] = open_rise_delay[1];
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
            || busb_farad <= 0.0 || busb_park_ohm <= 0.0 || busb_switch_gn <= 0.0 || busb_switch_gp <= 0.0
            || busb_path_gn <= 0.0 || busb_path_gp <= 0.0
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

    function automatic int kind_of(input int path);
        return (path < FIRST_B) ? 0 : (path < PATH_B) ? 1 : 2;
    endfunction

    function automatic real path_conductance(input int path, input real on, input real onb, input real a,
                                             input real b);
        if (path < BYPASS)
            return switch_conductance(on, onb, a, b, switch_gn, switch_gp, switch_vtp);
        if (path == BYPASS)
            return switch_conductance(on, onb, a, b, bypass_gn, bypass_gp, bypass_vtp);
        if (path < PATH_B)
            return switch_conductance(on, onb, a, b, busb_switch_gn, busb_switch_gp, busb_switch_vtp);
        return switch_conductance(on, onb, a, b, busb_path_gn, busb_path_gp, busb_path_vtp);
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
    // Each path keeps the delays of its last edge, since the solver asks for them
    // at every interval.
    real on_line [PATHS], onb_line [PATHS], edge_time [PATHS], turn_delay [PATHS][3];
    bit  made [PATHS], open_phase [PATHS];
    real in_node [4], bus, padi, tester;
    real busb, pads_tester;
    real stage, output_v;
    bit  enabled;

    // Inputs as they were taken at the last edge
    real node_source [4], offset_volts, relay_volts, pads_relay_volts;
    bit  relay, pads_relay;

    // Solver: the time solved to, and the length of the next interval
    real  solved = 0.0, interval;
    bit   started = 1'b0;
    event input_edge;

    // Trial of one interval
    real next_on [PATHS], next_onb [PATHS], next_in [4];
    real next_bus, next_padi, next_tester, next_stage, next_output;
    real next_busb, next_pads_tester;
    real moved;

    // An input behind its source, with every switch that joins it
    function automatic real input_volts(input int channel);
        return in_node[channel];
    endfunction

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

    // Switches for a bus voltage, and the rest of the bus's paths as a Norton source
    // A path in its open phase has both gates at their off rails and conducts nothing.
    // An input that the other bus joins is seen through its source and through the
    // other bus's channel in series with that bus's pull. The other bus itself is
    // left out, because its own voltage would feed this bus's back to it and slow
    // the testers' joined settling many times over.
    real path_g [PATHS], injected [4], side_g [2], side_v [2], pull_g [2], pull_v [2];
    bit  parked [2];

    function automatic void load_pull(input int which);
        if (which == BUS_A) begin
            pull_g[which] = enabled ? path_g[BYPASS] : in_series(path_g[BYPASS], 1.0 / (protect_ohm + TESTER_OHM));
            pull_v[which] = enabled ? padi : tester;
        end else begin
            pull_g[which] = in_series(path_g[PATH_B], 1.0 / (protect_ohm + TESTER_OHM));
            pull_v[which] = pads_tester;
        end
    endfunction

    function automatic void load_switches(input int which, input real bus_volts);
        int  first, other, path;
        real branch_g, input_g, input_v, channel_g;
        first = (which == BUS_A) ? 0 : FIRST_B;
        other = (which == BUS_A) ? BUS_B : BUS_A;
        side_g[which] = parked[which] ? 1.0 / ((which == BUS_A) ? park_ohm : busb_park_ohm) : 0.0;
        side_v[which] = 0.0;
        for (int channel = 0; channel < 4; channel++) begin
            path = first + channel;
            path_g[path] = open_phase[path] ? 0.0
                         : path_conductance(path, 0.5 * (on_line[path] + next_on[path]),
                                            0.5 * (onb_line[path] + next_onb[path]), in_node[channel], bus_volts);
            branch_g  = in_series(path_g[((other == BUS_A) ? 0 : FIRST_B) + channel], pull_g[other]);
            input_g   = 1.0 / SOURCE_OHM + branch_g;
            input_v   = (node_source[channel] / SOURCE_OHM + injected[channel] + branch_g * pull_v[other])
                        / input_g;
            channel_g = in_series(path_g[path], input_g);
            side_v[which] = side_v[which] + channel_g * input_v;
            side_g[which] = side_g[which] + channel_g;
        end
        if (side_g[which] > 0.0)
            side_v[which] = side_v[which] / side_g[which];
        path = (which == BUS_A) ? BYPASS : PATH_B;
        path_g[path] = open_phase[path] ? 0.0
                     : path_conductance(path, 0.5 * (on_line[path] + next_on[path]),
                                        0.5 * (onb_line[path] + next_onb[path]), bus_volts,
                                        (which == BUS_A) ? padi : pads_tester);
        load_pull(which);
    endfunction

    // A bus after the interval with the switches as they are at a given bus voltage
    // PADI pulls BUS through the bypass, from the buffer or from the tester, and
    // PADS's tester pulls BUSB through the path switch.
    function automatic real bus_after(input int which, input real bus_volts, input real span);
        real sum_g, start, farad;
        load_switches(which, bus_volts);
        start = (which == BUS_A) ? bus : busb;
        farad = (which == BUS_A) ? bus_farad : busb_farad;
        sum_g = side_g[which] + pull_g[which];
        if (sum_g <= 0.0)
            return start;
        return lag(start, (side_g[which] * side_v[which] + pull_g[which] * pull_v[which]) / sum_g,
                   farad / sum_g, span);
    endfunction

    // A bus is a few hundred fF behind switches whose conductance moves with it, so a
    // bus that moves is solved with the switches at its end value. That value lies
    // between the bus and every voltage that pulls it, and false position finds it there.
    task automatic solve_bus(input int which, input real span, output real solved_volts);
        real start, low, high, low_miss, high_miss, guess, miss, far;
        int  kept_side;
        start = (which == BUS_A) ? bus : busb;
        guess = bus_after(which, start, span);
        if (guess - start < BUS_STILL && start - guess < BUS_STILL) begin
            solved_volts = guess;
            return;
        end
        miss = bus_after(which, guess, span) - guess;
        if (miss < BUS_TOLERANCE && miss > -BUS_TOLERANCE) begin
            solved_volts = guess + miss;
            return;
        end

        low  = (start < 0.0) ? start : 0.0;
        high = (start > vdda) ? start : vdda;
        for (int channel = 0; channel < 4; channel++) begin
            guess = node_source[channel] + injected[channel] * SOURCE_OHM;
            low   = (guess < low) ? guess : low;
            high  = (guess > high) ? guess : high;
        end
        for (int side = BUS_A; side <= BUS_B; side++) begin
            far  = pull_v[side];
            low  = (far < low) ? far : low;
            high = (far > high) ? far : high;
        end
        low_miss  = bus_after(which, low, span) - low;
        high_miss = bus_after(which, high, span) - high;
        guess     = low;
        miss      = low_miss;
        kept_side = 0;
        for (int iteration = 0; iteration < 60 && high - low > BUS_TOLERANCE && low_miss > high_miss;
             iteration++) begin
            guess = (low * high_miss - high * low_miss) / (high_miss - low_miss);
            miss  = bus_after(which, guess, span) - guess;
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
        solved_volts = guess + miss;
    endtask

    function automatic real larger(input real so_far, input real change, input real allowance);
        real size;
        size = ((change < 0.0) ? -change : change) / allowance;
        return (size > so_far) ? size : so_far;
    endfunction

    task automatic try_interval(input real span);
        real since, series_g, relay_g, source_g, source_v, source_rate, total_g;
        int  kind;
        bit  idle_b;

        // Gate lines, and the charge that each of bus A's channels puts on its input
        // Bus B's edges are ten times slower, and their charge is left out.
        for (int path = 0; path < PATHS; path++) begin
            next_on[path]  = on_line[path];
            next_onb[path] = onb_line[path];
            if (!open_phase[path]) begin
                kind  = kind_of(path);
                since = solved - edge_time[path];
                if (made[path]) begin
                    if (since >= turn_delay[path][0] - TIME_SLACK)
                        next_on[path] = lag(on_line[path], vdda, on_close_tau[kind], span);
                    if (since >= turn_delay[path][1] - TIME_SLACK)
                        next_onb[path] = lag(onb_line[path], 0.0, onb_close_tau[kind], span);
                end else begin
                    if (since >= turn_delay[path][0] - TIME_SLACK)
                        next_on[path] = lag(on_line[path], 0.0, on_open_tau[kind], span);
                    if (since >= turn_delay[path][1] - TIME_SLACK)
                        next_onb[path] = lag(onb_line[path], vdda, onb_open_tau[kind], span);
                end
            end
        end
        for (int channel = 0; channel < 4; channel++)
            injected[channel] = (next_onb[channel] == onb_line[channel]) ? 0.0
                              : injection_farad(0.5 * (onb_line[channel] + next_onb[channel]), node_source[channel])
                                * (next_onb[channel] - onb_line[channel]) / span;

        // BUS and BUSB, each with the other's pull as it stands, then the inputs
        parked[BUS_A] = 1'b1;
        for (int path = 0; path <= BYPASS; path++)
            parked[BUS_A] &= open_phase[path];
        parked[BUS_B] = 1'b1;
        for (int path = FIRST_B; path < PATH_B; path++)
            parked[BUS_B] &= open_phase[path];
        // A bus B with every path in its open phase is only its park.
        idle_b = 1'b1;
        for (int path = FIRST_B; path <= PATH_B; path++)
            idle_b &= open_phase[path];
        if (idle_b) begin
            for (int path = FIRST_B; path <= PATH_B; path++)
                path_g[path] = 0.0;
            side_g[BUS_B] = 1.0 / busb_park_ohm;
            side_v[BUS_B] = 0.0;
        end
        load_pull(BUS_B);
        solve_bus(BUS_A, span, next_bus);
        if (idle_b)
            next_busb = lag(busb, 0.0, busb_farad * busb_park_ohm, span);
        else
            solve_bus(BUS_B, span, next_busb);
        for (int channel = 0; channel < 4; channel++)
            next_in[channel] = (node_source[channel] / SOURCE_OHM + injected[channel]
                                + path_g[channel] * next_bus + path_g[FIRST_B + channel] * next_busb)
                             / (1.0 / SOURCE_OHM + path_g[channel] + path_g[FIRST_B + channel]);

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
            source_g    = in_series(in_series(side_g[BUS_A], path_g[BYPASS]), series_g);
            source_v    = side_v[BUS_A];
            source_rate = 0.0;
        end
        total_g     = source_g + relay_g + 1.0 / TESTER_LOAD;
        next_tester = lag_of_ramp(tester, (source_g * source_v + relay_g * relay_volts) / total_g,
                                  source_g * source_rate / total_g, TESTER_FARAD / total_g, span);

        // PADS's tester behind the path switch and its own protection
        source_g = in_series(in_series(side_g[BUS_B], path_g[PATH_B]), series_g);
        relay_g  = pads_relay ? 1.0 / RELAY_OHM : 0.0;
        total_g  = source_g + relay_g + 1.0 / PADS_LOAD;
        next_pads_tester = lag(pads_tester, (source_g * side_v[BUS_B] + relay_g * pads_relay_volts) / total_g,
                               TESTER_FARAD / total_g, span);

        // An off buffer's output is PADI, and STAGE1 follows PADI by Cc's share until
        // the bypass's gate pulls it to VSS.
        if (!enabled) begin
            next_padi   = (path_g[BYPASS] * next_bus + series_g * next_tester) / (path_g[BYPASS] + series_g);
            next_output = next_padi;
            next_stage  = stage + (1.0 - buffer_float_share) * (next_padi - padi);
            if (0.5 * (on_line[BYPASS] + next_on[BYPASS]) > nmos_vt0)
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
        moved = larger(moved, next_busb - busb, NODE_MOVE);
        moved = larger(moved, next_pads_tester - pads_tester, NODE_MOVE);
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
        busb        = next_busb;
        pads_tester = next_pads_tester;
    endtask

    // Times after each edge at which a gate line starts to move or an open phase turns
    function automatic void set_turns(input int path);
        int kind;
        kind = kind_of(path);
        turn_delay[path][0] = made[path] ? on_close_delay[kind] : on_open_delay[kind];
        turn_delay[path][1] = made[path] ? onb_close_delay[kind] : onb_open_delay[kind];
        turn_delay[path][2] = made[path] ? open_fall_delay[kind] : open_rise_delay[kind];
    endfunction

    function automatic real next_turn();
        real soonest, turn;
        soonest = solved + LONGEST_STEP;
        for (int path = 0; path < PATHS; path++)
            for (int index = 0; index < 3; index++) begin
                turn = edge_time[path] + turn_delay[path][index];
                if (turn > solved + TIME_SLACK && turn < soonest)
                    soonest = turn;
            end
        return soonest;
    endfunction

    // Open phases at their turns, and short intervals from any turn
    // An open phase clamps its lines to their off rails, which ends the slow tails.
    task automatic take_turns();
        real since;
        for (int path = 0; path < PATHS; path++) begin
            since = solved - edge_time[path];
            for (int index = 0; index < 3; index++)
                if (since > turn_delay[path][index] - TIME_SLACK && since < turn_delay[path][index] + TIME_SLACK)
                    interval = SHORTEST_STEP;
            if (made[path] && since >= turn_delay[path][2] - TIME_SLACK)
                open_phase[path] = 1'b0;
            if (!made[path] && since >= turn_delay[path][2] - TIME_SLACK)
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
        pad  = tester;
        pads = pads_tester;
    endtask

    // Inputs at an edge
    task automatic take_inputs();
        logic [PATHS-1:0] request;
        request = {pathb, selb, byp, sel};
        for (int path = 0; path < PATHS; path++)
            if (request[path] !== 1'bx && request[path] != made[path]) begin
                made[path]      = request[path];
                edge_time[path] = solved;
                set_turns(path);
            end
        node_source[0] = node0;
        node_source[1] = node1;
        node_source[2] = node2;
        node_source[3] = node3;
        relay          = force_on === 1'b1;
        relay_volts    = force_v;
        pads_relay       = pads_force_on === 1'b1;
        pads_relay_volts = pads_force_v;
        offset_volts   = buffer_offset + trim_offset(trim);
        enabled        = buf_en === 1'b1;
        if (solved == 0.0)
            operating_point();
    endtask

    // Inputs at time zero set the operating point, as the transistors' initial
    // solution does: both buses parked, each pad at its tester's force, and a buffer
    // that has been off for good, with STAGE1 at its rest.
    task automatic operating_point();
        bus    = 0.0;
        busb   = 0.0;
        tester = relay ? relay_volts * TESTER_LOAD / (TESTER_LOAD + RELAY_OHM) : 0.0;
        padi   = tester;
        pads_tester = pads_relay ? pads_relay_volts * PADS_LOAD / (PADS_LOAD + RELAY_OHM) : 0.0;
        pads        = pads_tester;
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
            set_turns(path);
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

    always @(sel, byp, buf_en, trim, force_on, force_v, node0, node1, node2, node3, buffer_offset,
             selb, pathb, pads_force_on, pads_force_v)
        if (started) begin
            advance_to($realtime * 1.0e-9);
            take_inputs();
            interval = SHORTEST_STEP;
            -> input_edge;
        end

endmodule
