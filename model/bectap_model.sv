// Real-number model of the Bectap port: switches with their slow gate lines and
// open phases, BUS parked while every path is open, a slew-limited two-pole
// follower with its trimmed offset and wake-up, and the protection resistor into
// the tester. Each node is solved by backward Euler every STEP_NS, so the fast
// nodes stay stable. Every circuit parameter comes from the file named by
// +bectap_params, which benches/model_params.py writes from block runs.
`timescale 1ns / 1ps

module bectap_model #(
    parameter real STEP_NS       = 1.0,
    parameter real SOURCE_OHM    = 10.0e3,
    parameter real TESTER_OHM    = 100.0,
    parameter real TESTER_FARAD  = 20.0e-12,
    parameter real TESTER_LOAD   = 1.0e6,
    parameter real RELAY_OHM     = 1.0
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
    real buffer_unity_hz, buffer_pole2_hz, buffer_out_min, buffer_wake_headroom;
    real trim_step;

    localparam int MOST_PARAMETERS = 64;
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
        buffer_wake_headroom = lookup("buffer_wake_headroom");
        trim_step         = lookup("trim_step_mv") * 1.0e-3;

        if (vdda <= 0.0 || vccd <= 0.0 || bus_farad <= 0.0 || park_ohm <= 0.0 || protect_ohm <= 0.0
            || buffer_slew_up <= 0.0 || buffer_slew_down <= 0.0 || buffer_unity_hz <= 0.0
            || buffer_pole2_hz <= 0.0 || buffer_wake_headroom <= 0.0)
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

    // Sign and magnitude, TRIM[6] the sign
    function automatic real trim_offset(input logic [6:0] code);
        real size;
        size = real'(code[5:0]) * trim_step;
        return code[6] ? -size : size;
    endfunction

    // First-order step of a line towards its goal over one time step
    function automatic real lag(input real value, input real goal, input real tau, input real step);
        return goal + (value - goal) * $exp(-step / tau);
    endfunction

    // State
    real on_line [PATHS], onb_line [PATHS], edge_time [PATHS];
    bit  made [PATHS], open_phase [PATHS];
    real in_node [4], bus, padi, tester;
    real stage, output_v, held;
    bit  enabled;

    wire [PATHS-1:0] request = {byp, sel};

    initial begin
        load_parameters();
        for (int path = 0; path < PATHS; path++) begin
            on_line[path]    = 0.0;
            onb_line[path]   = vdda;
            edge_time[path]  = -1.0;
            made[path]       = 1'b0;
            open_phase[path] = 1'b1;
        end
        for (int channel = 0; channel < 4; channel++)
            in_node[channel] = 0.0;
        bus         = 0.0;
        padi        = 0.0;
        tester      = 0.0;
        stage       = 0.0;
        output_v    = 0.0;
        enabled     = 1'b0;
        held        = 0.0;
        pad         = 0.0;
    end

    // Edges of the controller's outputs
    always @(request) begin
        for (int path = 0; path < PATHS; path++)
            if (request[path] != made[path]) begin
                made[path]      = request[path];
                edge_time[path] = $realtime * 1.0e-9;
            end
    end

    // Wake
    // STAGE1 floats on Cc while the buffer is off, so the enable pulls the output back
    // to the level that it held, or to within the headroom of a pad forced above it.
    always @(buf_en) begin
        if (buf_en && !enabled) begin
            stage = padi - buffer_wake_headroom;
            if (stage < held)
                stage = held;
        end
        if (!buf_en && enabled)
            held = output_v;
        enabled = buf_en;
    end

    // Time step
    always #(STEP_NS) begin
        real step, now, since, onb_before, conductance [PATHS], injected [4];
        real node_source [4], park, unity, pole2, error, slew, rate, c_bus, c_tester;
        real sum_g, sum_i, series_g, relay_g, bus_before, tester_before;
        bit  every_open;

        step = STEP_NS * 1.0e-9;
        now  = $realtime * 1.0e-9;
        node_source[0] = node0;
        node_source[1] = node1;
        node_source[2] = node2;
        node_source[3] = node3;

        // Gate lines and open phases
        // An open phase clamps its lines to their off rails, which ends the slow tails.
        for (int path = 0; path < PATHS; path++) begin
            since      = now - edge_time[path];
            onb_before = onb_line[path];
            if (made[path]) begin
                if (since >= on_close_delay)
                    on_line[path] = lag(on_line[path], vdda, on_close_tau, step);
                if (since >= onb_close_delay)
                    onb_line[path] = lag(onb_line[path], 0.0, onb_close_tau, step);
                if (since >= open_fall_delay)
                    open_phase[path] = 1'b0;
            end else begin
                if (since >= on_open_delay)
                    on_line[path] = lag(on_line[path], 0.0, on_open_tau, step);
                if (since >= onb_open_delay)
                    onb_line[path] = lag(onb_line[path], vdda, onb_open_tau, step);
                if (since >= open_rise_delay)
                    open_phase[path] = 1'b1;
            end
            if (open_phase[path]) begin
                on_line[path]  = 0.0;
                onb_line[path] = vdda;
            end
            if (path < 4)
                injected[path] = injection_farad(0.5 * (onb_before + onb_line[path]), node_source[path])
                               * (onb_line[path] - onb_before) / step;
        end

        every_open = 1'b1;
        for (int path = 0; path < PATHS; path++)
            every_open &= open_phase[path];
        park = every_open ? 1.0 / park_ohm : 0.0;

        // Buffer: the two-pole loop, its first stage slew-limited
        unity = 2.0 * PI * buffer_unity_hz;
        pole2 = 2.0 * PI * buffer_pole2_hz;
        if (enabled) begin
            error = bus + buffer_offset + trim_offset(trim) - output_v;
            slew  = (error > 0.0) ? buffer_slew_up : buffer_slew_down;
            rate  = slew * tanh_of(unity * error / slew);
            stage = stage + rate * step;
            if (stage > vdda)
                stage = vdda;
            if (stage < buffer_out_min)
                stage = buffer_out_min;
        end
        if (enabled)
            output_v = lag(output_v, stage, 1.0 / pole2, step);

        // Nodes by backward Euler, three Gauss-Seidel sweeps
        for (int path = 0; path < 4; path++)
            conductance[path] = switch_conductance(on_line[path], onb_line[path], in_node[path], bus,
                                                   switch_gn, switch_gp, switch_vtp);
        conductance[4] = switch_conductance(on_line[4], onb_line[4], bus, padi,
                                            bypass_gn, bypass_gp, bypass_vtp);
        c_bus    = bus_farad / step;
        c_tester = TESTER_FARAD / step;
        series_g = 1.0 / (protect_ohm + TESTER_OHM);
        relay_g  = force_on ? 1.0 / RELAY_OHM : 0.0;
        bus_before    = bus;
        tester_before = tester;

        for (int sweep = 0; sweep < 3; sweep++) begin
            for (int channel = 0; channel < 4; channel++)
                in_node[channel] = (node_source[channel] / SOURCE_OHM + conductance[channel] * bus
                                    + injected[channel])
                                 / (1.0 / SOURCE_OHM + conductance[channel]);

            sum_g = c_bus + park + conductance[4];
            sum_i = c_bus * bus_before + conductance[4] * padi;
            for (int channel = 0; channel < 4; channel++) begin
                sum_g += conductance[channel];
                sum_i += conductance[channel] * in_node[channel];
            end
            bus = sum_i / sum_g;

            if (enabled)
                padi = output_v;
            else
                padi = (conductance[4] * bus + series_g * tester) / (conductance[4] + series_g);

            tester = (c_tester * tester_before + series_g * padi + relay_g * force_v)
                   / (c_tester + series_g + 1.0 / TESTER_LOAD + relay_g);
        end

        // A disabled buffer's loop follows its output, so it wakes from there
        if (!enabled) begin
            stage    = padi;
            output_v = padi;
        end

        pad = tester;
    end

endmodule
