// Self-checking testbench of the controller around the port's real-number model
`timescale 1ns / 1ps

module bectap_ctrl_tb;

    // Controller figures of the specification
    localparam logic [15:0] KEY           = 16'hA5C3;
    localparam int          BREAK_CLOCKS  = 6;
    localparam int          PARK_WAKE_CLOCKS = 2;
    localparam int          WAKE_CLOCKS   = 80;
    localparam int          SETTLE_CLOCKS = 60;

    // A request at the pins is acted on at the third rising edge after it is driven,
    // behind the two synchroniser flops.
    localparam int SYNC_CLOCKS = 2;

    localparam int          SEED            = 7411;
    localparam int          TRIM_SEED       = 2903;
    localparam int          RANDOM_REQUESTS = 200;
    localparam int          MAX_CLOCKS      = 100_000;
    localparam int          READ_CLOCKS     = SYNC_CLOCKS + BREAK_CLOCKS + WAKE_CLOCKS + SETTLE_CLOCKS + 10;
    localparam int          MADE_CLOCKS     = SYNC_CLOCKS + BREAK_CLOCKS + PARK_WAKE_CLOCKS + 2;
    localparam int          LONG_AGO        = 1_000_000;

    localparam real TOLERANCE_V = 3e-3;
    localparam real LOAD_OHM    = 1e6;
    localparam real SOURCE_OHM  = 1e4;

    // Bus B
    localparam int  BUS_B_SEED = 5183;
    localparam real KELVIN_V   = 1e-3;

    // Bus B's counts are the controller's own defaults.
    int break_b_clocks  = dut.BREAKB_CLOCKS;
    int settle_b_clocks = dut.SETTLEB_CLOCKS;
    int made_b_clocks   = SYNC_CLOCKS + dut.BREAKB_CLOCKS + 2;
    int read_b_clocks   = SYNC_CLOCKS + dut.BREAKB_CLOCKS + dut.SETTLEB_CLOCKS + 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_pin = 1'b0;
    logic [1:0] sel_req = 2'd0;
    logic       byp_req = 1'b0;
    logic       en_req = 1'b0;
    logic [6:0] trim_req = '0;
    logic [1:0] selb_req = 2'd0;
    logic       busb_req = 1'b0;
    logic [3:0] sel;
    logic       byp, buf_en, ready, unlocked;
    logic [6:0] trim;
    logic [3:0] selb;
    logic       pathb;

    real  node0 = 1.2;
    real  node1 = 0.9;
    real  node2 = 0.6;
    real  node3 = 1.8;
    logic force_on = 1'b0;
    real  force_v = 0.0;
    real  pad;
    logic pads_force_on = 1'b0;
    real  pads_force_v = 0.0;
    real  pads;

    bectap_ctrl dut (
        .clk, .rst_n, .test_pin, .sel_req, .byp_req, .en_req, .selb_req, .busb_req,
        .sel, .byp, .buf_en, .ready, .unlocked, .trim_req, .trim, .selb, .pathb
    );

    bectap_model model (
        .node0, .node1, .node2, .node3, .sel, .byp, .buf_en, .force_on, .force_v, .trim, .pad,
        .selb, .pathb, .pads_force_on, .pads_force_v, .pads
    );

    always #50 clk = ~clk;

    // Failure count
    int    failures = 0;
    string case_name = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= 200)
            $display("FAIL at %0t in %s: %s", $realtime, case_name, what);
    endtask

    // Watchdog by clock count
    int clock_count = 0;

    always @(posedge clk) begin
        clock_count++;
        if (clock_count > MAX_CLOCKS)
            $fatal(1, "watchdog: %0d clocks without the end of the test", MAX_CLOCKS);
    end

    // Node voltages
    function automatic real node_volts(input int channel);
        case (channel)
            0:       return node0;
            1:       return node1;
            2:       return node2;
            default: return node3;
        endcase
    endfunction

    function automatic real draw_volts(input real low, input real high);
        return low + (high - low) * real'($urandom_range(0, 1000)) / 1000.0;
    endfunction

    function automatic logic [3:0] channel_bit(input int channel);
        return 4'b0001 << channel;
    endfunction

    // A ?: of two string literals pads the shorter one, so names are built with if
    function automatic string path_name(input int channel, input logic bypass);
        if (bypass)
            return $sformatf("bypass of IN%0d", channel);
        return $sformatf("IN%0d", channel);
    endfunction

    // Offset that a code adds at the pad, sign and magnitude
    function automatic real code_volts(input logic [6:0] code);
        real size;
        size = real'(code[5:0]) * model.trim_step;
        return code[6] ? -size : size;
    endfunction

    function automatic logic [6:0] signed_code(input int value);
        logic [6:0] code;
        code[5:0] = 6'(value < 0 ? -value : value);
        code[6]   = value < 0;
        return code;
    endfunction

    function automatic int channel_of(input logic [3:0] bits);
        for (int i = 0; i < 4; i++)
            if (bits[i])
                return i;
        return -1;
    endfunction

    // Reference of the pins as the controller acts on them
    // Bus B's requests lead, so that the low bits stay bus A's path request.
    typedef struct packed {
        logic [1:0] channel_b;
        logic       bus_b;
        logic [6:0] trim;
        logic       test;
        logic [1:0] channel;
        logic       bypass;
        logic       enable;
    } pins_t;

    pins_t       sampled, seen, used, last_sampled;
    logic [15:0] key_window;
    int          edge_index, key_edge, stable_edges, since_unlocked;
    int          stable_b_edges;

    // Rule state from the observed outputs
    logic [3:0]  last_sel;
    logic        last_byp, last_buf_en, last_ready, last_unlocked;
    logic [6:0]  last_trim;
    int          open_run, open_awake, since_made, since_wake, since_trim;
    logic [3:0]  last_selb;
    logic        last_pathb;
    int          break_b_run, since_made_b, since_b_left;

    // Read figures
    int pad_checks = 0;
    int forced_rises = 0;
    int unchecked_rises = 0;
    real worst_error_v = 0.0;

    // PADS figures
    int  pads_checks = 0;
    int  pads_forced_rises = 0;
    int  pads_dropped_rises = 0;
    int  kelvin_checks = 0;
    real worst_pads_error_v = 0.0;

    // Trim figures
    // offset_shift is the offset planted in the model on top of its own.
    real offset_shift = 0.0;
    int  trim_changes = 0;
    int  trim_changes_at_ready = 0;
    int  searches = 0;

    task automatic reference_reset();
        sampled        = '0;
        seen           = '0;
        used           = '0;
        last_sampled   = '0;
        key_window     = '0;
        edge_index     = 0;
        key_edge       = -1;
        stable_edges   = 0;
        since_unlocked = 0;
        last_sel       = '0;
        last_byp       = 1'b0;
        last_buf_en    = 1'b0;
        last_ready     = 1'b0;
        last_unlocked  = 1'b0;
        last_trim      = '0;
        open_run       = 0;
        open_awake     = 0;
        since_made     = 0;
        since_wake     = LONG_AGO;
        since_trim     = LONG_AGO;
        stable_b_edges = 0;
        last_selb      = '0;
        last_pathb     = 1'b0;
        break_b_run    = 0;
        since_made_b   = 0;
        since_b_left   = LONG_AGO;
    endtask

    initial reference_reset();

    always @(negedge rst_n) reference_reset();

    // Pad at a rise of ready
    task automatic check_pad();
        int  channel;
        real source, expected, error;

        channel = channel_of(sel);
        if (force_on) begin
            forced_rises++;
            return;
        end
        // IN3 lies above the buffer's input range, so its buffered value means nothing.
        if (!byp && channel == 3) begin
            unchecked_rises++;
            return;
        end

        // A force on PADS through bus B moves the input itself, and the pad then
        // follows the joined input rather than its source.
        source = node_volts(channel);
        if (pads_force_on && selb == sel) begin
            source = model.input_volts(channel);
            if (byp)
                expected = source * LOAD_OHM / (LOAD_OHM + model.bypass_path_ohm(source));
            else
                expected = source + offset_shift + code_volts(trim);
        end else if (byp) begin
            expected = source * LOAD_OHM / (LOAD_OHM + SOURCE_OHM + model.bypass_path_ohm(source));
        end else begin
            expected = source + offset_shift + code_volts(trim);
        end
        error = pad - expected;
        if (error < 0.0)
            error = -error;
        pad_checks++;
        if (error > worst_error_v)
            worst_error_v = error;
        if (pad != pad || error > TOLERANCE_V)
            fail($sformatf("pad %.4f V at ready, expected %.4f V (%s at %.3f V)",
                           pad, expected, path_name(channel, byp), source));
    endtask

    // PADS at a rise of ready, against the input that bus B joins
    // Ready promises PADS only for a bus B that is wanted. One whose request has
    // just fallen still has its channel closed for a clock, unsettled perhaps.
    task automatic check_pads(input logic wanted);
        int  channel;
        real joined, error;

        if (selb == 0)
            return;
        channel = channel_of(selb);
        if (!wanted) begin
            pads_dropped_rises++;
            return;
        end
        if (pads_force_on) begin
            pads_forced_rises++;
            return;
        end

        joined = model.input_volts(channel);
        error  = pads - joined;
        if (error < 0.0)
            error = -error;
        pads_checks++;
        if (force_on && byp && channel_of(sel) == channel)
            kelvin_checks++;
        if (error > worst_pads_error_v)
            worst_pads_error_v = error;
        if (pads != pads || error > KELVIN_V)
            fail($sformatf("PADS %.4f V at ready, IN%0d at %.4f V (source %.3f V)",
                           pads, channel, joined, node_volts(channel)));
    endtask

    // Rules, checked just after every rising edge
    task automatic check_clock();
        logic       expected_unlocked, path_made, path_changed, expected_ready;
        logic       bus_b_acted, bus_b_wanted, made_b_changed, bus_b_ready, bus_b_leaving;
        logic [6:0] expected_trim;

        // Icarus finds an X in any concatenation with $isunknown, so reduce instead
        if ((^{sel, byp, buf_en, ready, unlocked, trim, selb, pathb}) === 1'bx) begin
            fail($sformatf("unknown output: sel %b byp %b buf_en %b ready %b unlocked %b trim %b selb %b pathb %b",
                           sel, byp, buf_en, ready, unlocked, trim, selb, pathb));
            return;
        end

        // Key
        expected_unlocked = key_edge >= 0 && edge_index >= key_edge + SYNC_CLOCKS;
        if (unlocked !== expected_unlocked)
            fail($sformatf("unlocked %b, expected %b", unlocked, expected_unlocked));

        // Trim code two clocks behind its pins, and only while unlocked
        expected_trim = last_unlocked ? used.trim : '0;
        if (trim !== expected_trim)
            fail($sformatf("trim %b, expected %b%s", trim, expected_trim,
                           last_unlocked ? "" : " with the port locked"));
        if (trim != last_trim) begin
            since_trim = 0;
            trim_changes++;
            if (last_ready)
                trim_changes_at_ready++;
        end else if (since_trim < LONG_AGO) begin
            since_trim++;
        end

        // Nothing made while locked or disabled
        if (!last_unlocked && (sel != 0 || byp || buf_en))
            fail($sformatf("sel %b byp %b buf_en %b with the port locked", sel, byp, buf_en));
        else if (!used.enable && (sel != 0 || byp || buf_en))
            fail($sformatf("sel %b byp %b buf_en %b with the port disabled", sel, byp, buf_en));

        // One path at a time
        if ($countones(sel) > 1)
            fail($sformatf("two channels closed at once, sel %b", sel));
        if (byp && $countones(sel) != 1)
            fail($sformatf("bypass closed with sel %b", sel));

        // Buffer off before and while the bypass is closed
        if (byp && buf_en)
            fail("buffer enabled with the bypass closed");
        if (byp && !last_byp && last_buf_en)
            fail("bypass closed on the clock that turns the buffer off");

        // Break before make
        path_made    = sel != 0;
        path_changed = {sel, byp} != {last_sel, last_byp};
        if (path_made && path_changed) begin
            if (last_sel != 0 || last_byp)
                fail($sformatf("path sel %b byp %b made straight from sel %b byp %b",
                               sel, byp, last_sel, last_byp));
            else if (open_run < BREAK_CLOCKS)
                fail($sformatf("path sel %b byp %b made after a break of %0d clocks",
                               sel, byp, open_run));
        end
        if (!path_made && !byp)
            open_run++;
        else
            open_run = 0;

        // Buffer on for a buffered read, and awake on the parked bus before it
        if (path_made && !byp && !buf_en)
            fail($sformatf("buffered path sel %b made with the buffer off", sel));
        if (path_made && !byp && path_changed && open_awake < PARK_WAKE_CLOCKS)
            fail($sformatf("buffered path sel %b made %0d clocks after the buffer woke on the parked bus",
                           sel, open_awake));
        if (path_made || byp || !buf_en)
            open_awake = 0;
        else
            open_awake++;

        // Requested path made in time
        if (last_unlocked && sampled.enable && stable_edges >= MADE_CLOCKS
            && since_unlocked >= MADE_CLOCKS
            && (sel != channel_bit(sampled.channel) || byp != sampled.bypass))
            fail($sformatf("sel %b byp %b, %s requested %0d clocks ago", sel, byp,
                           path_name(sampled.channel, sampled.bypass), stable_edges));

        // Bus B opened at once when it is not wanted, the port locked or disabled
        bus_b_acted = last_unlocked && used.enable && used.bus_b;
        if (!bus_b_acted && (selb != 0 || pathb))
            fail($sformatf("selb %b pathb %b with bus B not wanted (%s)", selb, pathb,
                           !last_unlocked ? "port locked" : !used.enable ? "port disabled" : "busb_req low"));

        // One bus B channel, and only with the path switch closed
        if ($countones(selb) > 1)
            fail($sformatf("two bus B channels closed at once, selb %b", selb));
        if (selb != 0 && !pathb)
            fail($sformatf("bus B channel selb %b closed with the path switch open", selb));
        if (pathb && !last_pathb && selb != 0)
            fail($sformatf("path switch closed on the same clock as channel selb %b", selb));
        if (bus_b_acted && last_pathb && !pathb)
            fail("path switch opened while bus B is wanted");

        // Bus B's break: the old channel opens at once, the new one closes after
        // exactly BREAKB_CLOCKS with the path switch held
        if (bus_b_acted && last_selb != 0 && used.channel_b != channel_of(last_selb) && selb != 0)
            fail($sformatf("selb %b still closed with IN%0d requested", selb, used.channel_b));
        if (bus_b_acted && last_selb != 0 && used.channel_b == channel_of(last_selb) && selb != last_selb)
            fail($sformatf("selb %b moved from %b with the same channel requested", selb, last_selb));
        made_b_changed = selb != 0 && selb != last_selb;
        if (made_b_changed) begin
            if (last_selb != 0)
                fail($sformatf("selb %b made straight from %b", selb, last_selb));
            else if (break_b_run != break_b_clocks)
                fail($sformatf("selb %b made after a break of %0d clocks on the closed path switch, expected %0d",
                               selb, break_b_run, break_b_clocks));
            if (selb != channel_bit(used.channel_b))
                fail($sformatf("selb %b made with IN%0d requested", selb, used.channel_b));
        end
        if (pathb && selb == 0)
            break_b_run++;
        else
            break_b_run = 0;

        // Requested bus B channel made in time, whatever bus A does
        if (last_unlocked && sampled.enable && sampled.bus_b && stable_b_edges >= made_b_clocks
            && since_unlocked >= made_b_clocks
            && (selb != channel_bit(sampled.channel_b) || !pathb))
            fail($sformatf("selb %b pathb %b, bus B on IN%0d requested %0d clocks ago", selb, pathb,
                           sampled.channel_b, stable_b_edges));

        // Ready after the later of the wake, the settle and the last trim change,
        // and after bus B's own settle whenever bus B is wanted. A bus B channel
        // dropped on bus A's input before its settle ran out restarts bus A's settle.
        if (!bus_b_acted && (last_selb & last_sel) != 0 && since_made_b < settle_b_clocks)
            since_b_left = 0;
        else if (since_b_left < LONG_AGO)
            since_b_left++;
        if (path_made && path_changed)
            since_made = 0;
        else if (since_made < LONG_AGO)
            since_made++;
        if (buf_en && !last_buf_en)
            since_wake = 0;
        else if (since_wake < LONG_AGO)
            since_wake++;
        if (made_b_changed)
            since_made_b = 0;
        else if (since_made_b < LONG_AGO)
            since_made_b++;
        bus_b_wanted  = unlocked && seen.enable && seen.bus_b;
        bus_b_ready   = selb == channel_bit(seen.channel_b) && pathb && since_made_b >= settle_b_clocks;
        bus_b_leaving = !bus_b_wanted && (selb & sel) != 0 && since_made_b < settle_b_clocks;
        expected_ready = path_made && sel == channel_bit(seen.channel) && byp == seen.bypass
                         && since_made >= SETTLE_CLOCKS && since_wake >= WAKE_CLOCKS
                         && since_trim >= SETTLE_CLOCKS && since_b_left >= SETTLE_CLOCKS
                         && !bus_b_leaving && (!bus_b_wanted || bus_b_ready);
        if (ready !== expected_ready)
            fail($sformatf("ready %b, expected %b (sel %b byp %b selb %b, %0d clocks after the path, %0d after the wake, %0d after the trim, %0d after bus B's channel)",
                           ready, expected_ready, sel, byp, selb, since_made,
                           since_wake < LONG_AGO ? since_wake : -1,
                           since_trim < LONG_AGO ? since_trim : -1,
                           selb != 0 ? since_made_b : -1));

        if (ready && !last_ready) begin
            check_pad();
            check_pads(bus_b_wanted);
        end

        if (unlocked && since_unlocked < LONG_AGO)
            since_unlocked++;
        last_sel      = sel;
        last_byp      = byp;
        last_buf_en   = buf_en;
        last_ready    = ready;
        last_unlocked = unlocked;
        last_trim     = trim;
        last_selb     = selb;
        last_pathb    = pathb;
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            used    = seen;
            seen    = sampled;
            sampled = {selb_req, busb_req, trim_req, test_pin, sel_req, byp_req, en_req};
            if (sampled[3:0] == last_sampled[3:0])
                stable_edges++;
            else
                stable_edges = 1;
            if ({sampled.enable, sampled.bus_b, sampled.channel_b}
                == {last_sampled.enable, last_sampled.bus_b, last_sampled.channel_b})
                stable_b_edges++;
            else
                stable_b_edges = 1;
            last_sampled = sampled;
            edge_index++;
            key_window = {key_window[14:0], sampled.test};
            if (key_window == KEY && key_edge < 0)
                key_edge = edge_index;

            // Check 1 ps after the edge, once every flop has settled, so that a
            // zero-width glitch of ready between two updates never counts as a rise.
            #0.001;
            check_clock();
        end else if (rst_n === 1'b0) begin
            #0.001;
            if ({sel, byp, buf_en, ready, unlocked, trim, selb, pathb} !== '0)
                fail($sformatf("outputs %b during reset", {sel, byp, buf_en, ready, unlocked, trim, selb, pathb}));
        end
    end

    // Stimulus, driven on falling edges
    int directed = 0;

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic restart();
        rst_n    = 1'b0;
        test_pin = 1'b0;
        en_req   = 1'b0;
        byp_req  = 1'b0;
        sel_req  = 2'd0;
        busb_req = 1'b0;
        selb_req = 2'd0;
        clocks(3);
        rst_n = 1'b1;
    endtask

    task automatic send_bits(input logic [15:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            test_pin = bits[i];
            clocks(1);
        end
    endtask

    task automatic expect_unlocked(input logic expected, input string what);
        case_name = what;
        clocks(SYNC_CLOCKS + 2);
        directed++;
        if (unlocked !== expected)
            fail($sformatf("%s: unlocked %b", what, unlocked));
    endtask

    task automatic request(input int channel, input logic bypass, input logic enable);
        sel_req = 2'(channel);
        byp_req = bypass;
        en_req  = enable;
    endtask

    // Waits for the requested path to be made and ready
    task automatic wait_read(input int channel, input logic bypass, input string what);
        for (int i = 0; i < READ_CLOCKS; i++) begin
            clocks(1);
            if (ready === 1'b1 && sel === channel_bit(channel) && byp === bypass)
                return;
        end
        fail($sformatf("%s: no ready within %0d clocks", what, READ_CLOCKS));
    endtask

    task automatic read(input int channel, input logic bypass, input string what);
        int checks;

        case_name = what;
        checks = pad_checks + forced_rises + unchecked_rises;
        request(channel, bypass, 1'b1);
        wait_read(channel, bypass, what);
        directed++;
        if (pad_checks + forced_rises + unchecked_rises == checks)
            fail($sformatf("%s: ready never rose for the read", what));
    endtask

    // Makes a path for the case that follows
    task automatic prepare(input int channel, input logic bypass, input string what);
        case_name = what;
        request(channel, bypass, 1'b1);
        wait_read(channel, bypass, what);
    endtask

    task automatic disable_port();
        en_req = 1'b0;
        clocks(MADE_CLOCKS);
    endtask

    task automatic unlock();
        send_bits(KEY, 16);
        clocks(SYNC_CLOCKS + 2);
        if (unlocked !== 1'b1)
            $fatal(1, "the key did not unlock the port");
    endtask

    // Key cases
    task automatic key_cases();
        restart();
        send_bits(KEY, 16);
        expect_unlocked(1'b1, "key straight after reset");

        restart();
        send_bits(16'h0000, 7);
        send_bits(KEY, 16);
        expect_unlocked(1'b1, "key after seven idle zeros");

        restart();
        send_bits(16'hFFFF, 5);
        send_bits(KEY, 16);
        expect_unlocked(1'b1, "key after five idle ones");

        restart();
        send_bits(16'hFFFF, 5);
        send_bits(16'b01, 2);
        send_bits(KEY, 16);
        expect_unlocked(1'b1, "key after idle ones and a 0,1 prefix");

        restart();
        send_bits(16'b01, 2);
        send_bits(KEY, 16);
        expect_unlocked(1'b1, "key after a 0,1 prefix");

        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            restart();
            send_bits(16'h0000, 3);
            send_bits(KEY ^ (16'h0001 << bit_index), 16);
            test_pin = 1'b0;
            expect_unlocked(1'b0, $sformatf("key with bit %0d wrong", bit_index));
        end

        restart();
        send_bits(KEY ^ 16'h0400, 16);
        send_bits(16'h0000, 4);
        send_bits(KEY, 16);
        expect_unlocked(1'b1, "key after a refused one");

        // Later bits never lock the port again
        for (int i = 0; i < 300; i++) begin
            test_pin = $urandom_range(0, 1);
            clocks(1);
        end
        send_bits(KEY ^ 16'h8000, 16);
        send_bits(16'h0000, 16);
        send_bits(16'hFFFF, 16);
        expect_unlocked(1'b1, "test_pin noise after the key");

        restart();
        clocks(1);
        directed++;
        if (unlocked !== 1'b0)
            fail("reset leaves the port unlocked");

        // Requests while locked, then the key with the enable held
        request(1, 1'b0, 1'b1);
        clocks(40);
        send_bits(KEY, 16);
        wait_read(1, 1'b0, "read requested before the key");
        directed++;
    endtask

    // Buffered reads and channel changes
    task automatic read_cases();
        int delays[6] = '{1, 3, 5, 8, 12, 30};
        int delay;

        node0 = 1.2;
        node1 = 0.9;
        node2 = 0.6;

        disable_port();
        read(0, 1'b0, "disabled then IN0");

        for (int from = 0; from < 3; from++)
            for (int to = 0; to < 3; to++)
                if (from != to) begin
                    prepare(from, 1'b0, $sformatf("IN%0d before a change", from));
                    clocks(5);
                    read(to, 1'b0, $sformatf("change from IN%0d to IN%0d", from, to));
                end

        // Ends of each node's range
        node0 = 0.2;
        read(0, 1'b0, "IN0 at 0.2 V");
        node1 = 1.4;
        read(1, 1'b0, "IN1 at 1.4 V");
        node0 = 1.25;
        read(0, 1'b0, "IN0 at 1.25 V");
        node2 = 0.9;
        read(2, 1'b0, "IN2 at 0.9 V");
        node1 = 0.2;
        read(1, 1'b0, "IN1 at 0.2 V");
        node2 = 0.35;
        read(2, 1'b0, "IN2 at 0.35 V");

        node3 = model.vccd;
        read(3, 1'b0, "buffered IN3");

        // A channel change a few clocks after an enable
        node0 = 1.2;
        node1 = 0.9;
        node2 = 0.6;
        foreach (delays[i]) begin
            delay = delays[i];
            disable_port();
            request(i % 3, 1'b0, 1'b1);
            clocks(delay);
            read((i + 1) % 3, 1'b0, $sformatf("channel change %0d clocks after an enable", delay));
        end

        // Enable dropped in a break and in the wake
        prepare(0, 1'b0, "IN0 before a dropped enable");
        request(2, 1'b0, 1'b1);
        clocks(SYNC_CLOCKS + 3);
        disable_port();
        read(2, 1'b0, "IN2 after an enable dropped in the break");
        disable_port();
        request(1, 1'b0, 1'b1);
        clocks(30);
        disable_port();
        read(1, 1'b0, "IN1 after an enable dropped in the wake");

        // A one-clock change of the request while ready
        request(0, 1'b0, 1'b1);
        clocks(1);
        request(1, 1'b0, 1'b1);
        wait_read(1, 1'b0, "IN1 after a one-clock request of IN0");
        directed++;
    endtask

    // Bypass reads, wake after a forced pad
    task automatic bypass_cases();
        real vdda;

        vdda = model.vdda;
        if (!(vdda > 2.9 && vdda < 3.7))
            fail($sformatf("model supply %.3f V", vdda));

        node0 = 1.25;
        node1 = 1.4;
        node2 = 0.35;
        node3 = model.vccd;
        for (int channel = 0; channel < 4; channel++)
            read(channel, 1'b1, $sformatf("bypass of IN%0d", channel));
        node0 = 0.2;
        node1 = 0.2;
        node2 = 0.9;
        for (int channel = 0; channel < 3; channel++)
            read(channel, 1'b1, $sformatf("bypass of IN%0d at the bottom", channel));

        // Leaving bypass and changing channel on one clock
        node0 = 1.2;
        node1 = 0.9;
        read(1, 1'b1, "bypass of IN1");
        read(0, 1'b0, "IN0 straight from the bypass of IN1");

        // Pad forced to VDDA - 0.3 V in the bypass of IN2, then a read of IN2 as the relay opens
        node2   = 0.35;
        force_v = vdda - 0.3;
        force_on = 1'b1;
        read(2, 1'b1, "bypass of IN2 forced to VDDA - 0.3 V");
        force_on = 1'b0;
        read(2, 1'b0, "IN2 at 0.35 V after the pad was forced to VDDA - 0.3 V");

        // Pad forced to 0.3 V in a bypass, then a read of IN0
        force_v = 0.3;
        force_on = 1'b1;
        read(1, 1'b1, "bypass of IN1 forced to 0.3 V");
        force_on = 1'b0;
        read(0, 1'b0, "IN0 after the pad was forced to 0.3 V");

        disable_port();
        force_v = 0.3;
        force_on = 1'b1;
        read(0, 1'b1, "bypass of IN0 forced to 0.3 V");
        force_on = 1'b0;
        node0 = 1.25;
        read(0, 1'b0, "IN0 at 1.25 V after its bypass was forced to 0.3 V");

        // Bypass requested a few clocks into a buffered channel change
        node0 = 1.2;
        node1 = 0.9;
        node2 = 0.6;
        for (int delay = 0; delay <= BREAK_CLOCKS + 3; delay++) begin
            prepare(0, 1'b0, "IN0 before a change");
            request(1, 1'b0, 1'b1);
            clocks(delay);
            read(1, 1'b1, $sformatf("bypass of IN1 %0d clocks into a change to IN1", delay));
        end

        // Bypass left a few clocks into its own break
        for (int delay = 0; delay <= BREAK_CLOCKS + 3; delay++) begin
            prepare(2, 1'b0, "IN2 before a bypass");
            request(0, 1'b1, 1'b1);
            clocks(delay);
            read(0, 1'b0, $sformatf("IN0 %0d clocks into a bypass of IN0", delay));
        end
    endtask

    // Trim code changes
    // Waits for a requested code at the port, then counts the clocks to ready.
    task automatic trim_settle(input logic [6:0] code, input string what);
        int clock;

        case_name = what;
        trim_req = code;
        clock = 0;
        while (trim !== code && clock < SYNC_CLOCKS + 3) begin
            clocks(1);
            clock++;
        end
        directed++;
        if (trim !== code) begin
            fail($sformatf("%s: trim %b, %0d clocks after a request of %b", what, trim, clock, code));
            return;
        end
        if (ready !== 1'b0)
            fail($sformatf("%s: ready still high as the code reaches the port", what));
        clock = 0;
        while (ready !== 1'b1 && clock < SETTLE_CLOCKS + 10) begin
            clocks(1);
            clock++;
        end
        if (clock != SETTLE_CLOCKS)
            fail($sformatf("%s: ready %0d clocks after the code, expected %0d", what, clock, SETTLE_CLOCKS));
    endtask

    // A tester's search, on a read of the given channel: the sign from the error at
    // code 0, then each magnitude bit from the MSB down, kept unless the error
    // changes sign. Each read is taken at the rise of ready after the code.
    task automatic trim_read(input logic [6:0] code, input int channel, output real error);
        int clock;

        trim_req = code;
        clock = 0;
        while (!(trim === code && ready === 1'b1) && clock < SYNC_CLOCKS + SETTLE_CLOCKS + 10) begin
            clocks(1);
            clock++;
        end
        if (trim !== code || ready !== 1'b1)
            fail($sformatf("no ready at trim code %b", code));
        error = pad - node_volts(channel);
    endtask

    // The planted offset puts the untrimmed read error at the pad, load drop included,
    // at the given number of steps, so the search must end on its whole part.
    task automatic trim_search(input real error_steps, input int channel, input string what);
        real        base, planted, first, error, step, size, divider;
        logic [6:0] code;
        int         expected, found;

        case_name = what;
        step      = model.trim_step;
        size      = step < 0.0 ? -step : step;
        base      = model.buffer_offset;
        divider   = LOAD_OHM / (LOAD_OHM + model.protect_ohm + model.TESTER_OHM);
        planted   = (node_volts(channel) + error_steps * size) / divider - node_volts(channel);
        model.buffer_offset = planted;
        offset_shift = planted - base;
        prepare(channel, 1'b0, what);
        // The first read waits out the channel's own settling tail, which at ready
        // can still be a few tenths of a millivolt, more than a step.
        clocks(4 * SETTLE_CLOCKS);

        trim_read(7'd0, channel, first);
        code = '0;
        code[6] = (first > 0.0) == (step > 0.0);
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            trim_read(code, channel, error);
            if ((error > 0.0) != (first > 0.0))
                code[bit_index] = 1'b0;
        end
        trim_read(code, channel, error);

        // The search keeps the largest magnitude that does not overshoot.
        expected = $floor(error_steps < 0.0 ? -error_steps : error_steps);
        if (expected > 63)
            expected = 63;
        found = code[5:0];
        searches++;
        directed++;
        $display("trim search on %s: %.3f mV planted, %.3f mV at code 0, code %s%0d, %.3f mV left",
                 path_name(channel, 1'b0), planted * 1e3, first * 1e3, code[6] ? "-" : "+", found,
                 error * 1e3);
        if (found != expected || (found != 0 && (code[6] ? -1.0 : 1.0) * step * error_steps > 0.0))
            fail($sformatf("%s: code %b, expected a magnitude of %0d against %.3f mV at code 0",
                           what, code, expected, first * 1e3));
        if (expected < 63 && (error < 0.0 ? -error : error) > size + 20e-6)
            fail($sformatf("%s: %.3f mV left after the search, more than a step", what, error * 1e3));

        model.buffer_offset = base;
        offset_shift = 0.0;
        if (code != 7'd0)
            trim_settle(7'd0, {what, ", code back to 0"});
    endtask

    task automatic trim_cases();
        node0 = 1.2;
        node1 = 0.9;
        node2 = 0.6;

        // Requested while locked, then unlocked
        restart();
        trim_req = signed_code(37);
        clocks(40);
        case_name = "trim requested while locked";
        directed++;
        if (trim !== '0)
            fail($sformatf("trim %b with the port locked", trim));
        unlock();
        directed++;
        if (trim !== signed_code(37))
            fail($sformatf("trim %b after the key, expected %b", trim, signed_code(37)));
        read(1, 1'b0, "IN1 at code +37");

        // Changes during a buffered read
        trim_settle(signed_code(-20), "code +37 to -20 during a read of IN1");
        trim_settle(signed_code(63), "code -20 to +63 during a read of IN1");
        trim_settle(signed_code(-63), "code +63 to -63 during a read of IN1");
        trim_settle(7'b1000000, "code -63 to -0 during a read of IN1");
        trim_settle(7'd0, "code -0 to +0 during a read of IN1");

        // Two changes close together, ready from the second
        prepare(2, 1'b0, "IN2 before two changes");
        trim_req = signed_code(12);
        clocks(SYNC_CLOCKS + 5);
        trim_settle(signed_code(-7), "code +12 then -7 five clocks apart");

        // Changes in a break, in a wake and in a bypass
        prepare(0, 1'b0, "IN0 before a change in the break");
        request(2, 1'b0, 1'b1);
        clocks(SYNC_CLOCKS + 2);
        trim_req = signed_code(25);
        read(2, 1'b0, "code -7 to +25 in the break to IN2");
        disable_port();
        request(1, 1'b0, 1'b1);
        clocks(SYNC_CLOCKS + BREAK_CLOCKS + 40);
        trim_req = signed_code(-44);
        read(1, 1'b0, "code +25 to -44 in the wake of IN1");
        read(0, 1'b1, "bypass of IN0 at code -44");
        trim_req = signed_code(5);
        clocks(SYNC_CLOCKS + 3);
        read(0, 1'b0, "IN0 after a change in its bypass");
        clocks(SETTLE_CLOCKS);

        // Reset clears the code, the key brings it back
        restart();
        case_name = "trim through a reset";
        directed++;
        clocks(SETTLE_CLOCKS);
        if (trim !== '0)
            fail($sformatf("trim %b after a reset, with code +5 requested", trim));
        unlock();
        read(0, 1'b0, "IN0 at code +5 after a reset");

        // The tester's search, read errors in steps of the corner
        trim_req = '0;
        trim_search(17.5, 0, "search of +17.5 steps");
        trim_search(-40.4, 1, "search of -40.4 steps");
        trim_search(0.6, 2, "search of +0.6 steps");
        trim_search(-0.3, 0, "search of -0.3 steps");
        trim_search(62.7, 1, "search of +62.7 steps");
        trim_search(-70.0, 2, "search of -70 steps, beyond full scale");
    endtask


    // Bus B cases
    task automatic request_b(input int channel, input logic wanted);
        selb_req = 2'(channel);
        busb_req = wanted;
    endtask

    // Waits for both buses made and ready
    task automatic wait_both(input int channel, input logic bypass, input int channel_b, input string what);
        for (int i = 0; i < READ_CLOCKS + read_b_clocks; i++) begin
            clocks(1);
            if (ready === 1'b1 && sel === channel_bit(channel) && byp === bypass
                && selb === channel_bit(channel_b) && pathb === 1'b1)
                return;
        end
        fail($sformatf("%s: no ready with bus B on IN%0d within %0d clocks", what, channel_b,
                       READ_CLOCKS + read_b_clocks));
    endtask

    task automatic read_both(input int channel, input logic bypass, input int channel_b, input string what);
        int checks;

        case_name = what;
        checks = pads_checks + pads_forced_rises;
        request(channel, bypass, 1'b1);
        request_b(channel_b, 1'b1);
        wait_both(channel, bypass, channel_b, what);
        directed++;
        if (pads_checks + pads_forced_rises == checks)
            fail($sformatf("%s: ready never rose with bus B made", what));
    endtask

    // Clocks, counted from the request at the pins, at which pathb and selb next
    // change and ready next rises, while bus A's outputs are expected to hold
    task automatic watch_b(input int most, output int path_clock, output int made_clock,
                           output int ready_clock, output int bus_a_moves);
        logic [3:0] start_sel, start_selb;
        logic       start_pathb, start_byp, start_buf_en, last;

        start_sel    = sel;
        start_byp    = byp;
        start_buf_en = buf_en;
        start_selb   = selb;
        start_pathb  = pathb;
        last         = ready;
        path_clock   = -1;
        made_clock   = -1;
        ready_clock  = -1;
        bus_a_moves  = 0;
        for (int clock = 1; clock <= most; clock++) begin
            clocks(1);
            if (path_clock < 0 && pathb !== start_pathb)
                path_clock = clock;
            if (made_clock < 0 && selb !== start_selb && selb !== 4'b0000)
                made_clock = clock;
            if (ready_clock < 0 && ready === 1'b1 && last !== 1'b1)
                ready_clock = clock;
            if ({sel, byp, buf_en} !== {start_sel, start_byp, start_buf_en})
                bus_a_moves++;
            last = ready;
            if (ready_clock >= 0)
                return;
        end
    endtask

    task automatic expect_clocks(input string what, input int seen, input int expected);
        directed++;
        if (seen != expected)
            fail($sformatf("%s: %0d clocks, expected %0d", what, seen, expected));
    endtask

    // Clocks to the first one at which every listed output is 0, and whether they fell together
    task automatic watch_open(input int most, input logic bus_a, output int open_clock, output bit together);
        open_clock = -1;
        together   = 1'b1;
        for (int clock = 1; clock <= most; clock++) begin
            clocks(1);
            if ((selb == 0) != !pathb || (bus_a && ((sel == 0) != (selb == 0))))
                together = 1'b0;
            if (selb == 0 && !pathb && (!bus_a || (sel == 0 && !byp && !buf_en))) begin
                open_clock = clock;
                return;
            end
        end
    endtask

    // PADS checks since the start of a case
    int pads_checks_mark = 0;

    task automatic pads_checks_expected(input int count, input string what);
        directed++;
        if (pads_checks - pads_checks_mark != count)
            fail($sformatf("%s: %0d PADS checks, expected %0d", what, pads_checks - pads_checks_mark, count));
    endtask

    task automatic bus_b_cases();
        int  path_clock, made_clock, ready_clock, bus_a_moves, open_clock, changes;
        bit  together;
        real joined, offset;

        node0 = 1.2;
        node1 = 0.9;
        node2 = 0.6;
        node3 = model.vccd;
        restart();
        unlock();

        // Path before channel, from off, during a read of IN0
        prepare(0, 1'b0, "IN0 before bus B");
        case_name = "bus B on IN2 from off during a read of IN0";
        pads_checks_mark = pads_checks;
        request_b(2, 1'b1);
        watch_b(read_b_clocks, path_clock, made_clock, ready_clock, bus_a_moves);
        expect_clocks("bus B from off, path switch closed after the request", path_clock, SYNC_CLOCKS + 1);
        expect_clocks("bus B from off, channel after the path switch", made_clock - path_clock, break_b_clocks);
        expect_clocks("bus B from off, ready after the channel", ready_clock - made_clock, settle_b_clocks);
        expect_clocks("bus B from off, changes of bus A's outputs", bus_a_moves, 0);
        pads_checks_expected(1, "bus B on IN2 from off");

        // Channel change with the path switch held
        case_name = "bus B from IN2 to IN0";
        pads_checks_mark = pads_checks;
        request_b(0, 1'b1);
        watch_b(read_b_clocks, path_clock, made_clock, ready_clock, bus_a_moves);
        expect_clocks("bus B change, path switch opened", path_clock, -1);
        expect_clocks("bus B change, channel after the request", made_clock, SYNC_CLOCKS + 1 + break_b_clocks);
        expect_clocks("bus B change, ready after the channel", ready_clock - made_clock, settle_b_clocks);
        pads_checks_expected(1, "bus B from IN2 to IN0");

        // Ready at the later count: a bus A change while bus B stays made
        case_name = "IN0 to IN1 with bus B held on IN0";
        request(1, 1'b0, 1'b1);
        wait_both(1, 1'b0, 0, case_name);
        directed++;

        // busb_req low opens the channel and the path switch on one clock, and
        // bus A's ready no longer waits for bus B
        prepare(1, 1'b0, "IN1 with bus B on IN0");
        request_b(0, 1'b1);
        request(2, 1'b0, 1'b1);
        clocks(SYNC_CLOCKS + 20);
        case_name = "busb_req low during a change of bus A";
        request_b(0, 1'b0);
        watch_open(SYNC_CLOCKS + 2, 1'b0, open_clock, together);
        expect_clocks("busb_req low, both switches open after the request", open_clock, SYNC_CLOCKS + 1);
        directed++;
        if (!together)
            fail("busb_req low: selb and pathb did not open on one clock");
        wait_read(2, 1'b0, "IN2 with bus B dropped");
        directed++;
        if (selb !== 4'b0000 || pathb !== 1'b0)
            fail($sformatf("IN2 read with selb %b pathb %b after busb_req fell", selb, pathb));

        // busb_req low in bus B's settle: on bus A's own input bus A settles again
        // from the opening, and on another input ready rises at once
        for (int channel_b = 1; channel_b <= 3; channel_b += 2) begin
            read_both(1, 1'b0, 2, $sformatf("IN1 with bus B on IN2 before an early drop from IN%0d", channel_b));
            case_name = $sformatf("busb_req low in bus B's settle on IN%0d, bus A on IN1", channel_b);
            request_b(channel_b, 1'b1);
            while (selb !== channel_bit(channel_b))
                clocks(1);
            clocks(40);
            request_b(channel_b, 1'b0);
            open_clock  = -1;
            ready_clock = -1;
            for (int clock = 1; clock <= SYNC_CLOCKS + SETTLE_CLOCKS + 10 && ready_clock < 0; clock++) begin
                clocks(1);
                if (open_clock < 0 && selb === 4'b0000)
                    open_clock = clock;
                if (ready === 1'b1)
                    ready_clock = clock;
            end
            if (channel_b == 1)
                expect_clocks("early drop on bus A's input, ready after the channel opened", ready_clock - open_clock,
                              SETTLE_CLOCKS);
            else
                expect_clocks("early drop on another input, ready after the request", ready_clock, SYNC_CLOCKS);
        end

        // A disable opens both buses on one clock
        read_both(0, 1'b0, 3, "IN0 and bus B on IN3");
        case_name = "disable with both buses made";
        en_req = 1'b0;
        watch_open(SYNC_CLOCKS + 2, 1'b1, open_clock, together);
        expect_clocks("disable, every switch open after the request", open_clock, SYNC_CLOCKS + 1);
        directed++;
        if (!together)
            fail("disable: bus A and bus B did not open on one clock");
        clocks(5);

        // Both from disabled at once: bus B's count is the later
        case_name = "enable of IN1 and bus B on IN1 together";
        pads_checks_mark = pads_checks;
        request(1, 1'b0, 1'b1);
        request_b(1, 1'b1);
        watch_b(READ_CLOCKS + read_b_clocks, path_clock, made_clock, ready_clock, bus_a_moves);
        expect_clocks("enable with bus B, ready after bus B's channel", ready_clock - made_clock, settle_b_clocks);
        pads_checks_expected(1, "IN1 and bus B on IN1 from disabled");

        // Trim change with both made: bus A's count is the later
        case_name = "trim change with bus B on IN1";
        trim_settle(signed_code(9), case_name);
        trim_settle(7'd0, "trim back to 0 with bus B on IN1");

        // Bus B on the same channel as a buffered read, and on every other one
        read_both(2, 1'b0, 2, "IN2 buffered with bus B on IN2");
        read_both(2, 1'b0, 0, "IN2 buffered with bus B on IN0");
        read_both(2, 1'b0, 1, "IN2 buffered with bus B on IN1");
        read_both(2, 1'b0, 3, "IN2 buffered with bus B on IN3");
        read_both(0, 1'b1, 3, "bypass of IN0 with bus B on IN3");
        read_both(1, 1'b1, 1, "bypass of IN1 with bus B on IN1");

        // Bus A through a buffered change, a bypass and back, with bus B held
        case_name = "bus A changes with bus B held on IN3";
        read_both(0, 1'b0, 3, case_name);
        changes = 0;
        fork
            begin
                read(1, 1'b0, "IN1 with bus B held on IN3");
                read(1, 1'b1, "bypass of IN1 with bus B held on IN3");
                read(2, 1'b0, "IN2 after a bypass with bus B held on IN3");
            end
            begin
                logic [3:0] held_selb;
                logic       held_pathb;
                held_selb  = selb;
                held_pathb = pathb;
                forever begin
                    @(posedge clk);
                    #0.002;
                    if (selb !== held_selb || pathb !== held_pathb)
                        changes++;
                end
            end
        join_any
        disable fork;
        expect_clocks("bus A changes, clocks at which bus B's outputs moved", changes, 0);

        // PADS left at the LDO rail, then IN2 at its bottom: the park empties PADS
        read_both(0, 1'b0, 3, "bus B on IN3 before a change to IN2");
        node2 = 0.35;
        read_both(2, 1'b0, 2, "bus B from IN3 at the rail to IN2 at 0.35 V");

        // Kelvin reads: PAD forces the node 0.1 V off its source in a bypass
        for (int channel = 3; channel >= 0; channel--) begin
            offset = (channel == 0) ? -0.1 : 0.1;
            force_v = node_volts(channel)
                      + offset * (SOURCE_OHM + model.bypass_path_ohm(node_volts(channel))) / SOURCE_OHM;
            force_on = 1'b1;
            read_both(channel, 1'b1, channel, $sformatf("Kelvin read of IN%0d, PAD forcing it %+.1f V", channel, offset));
            joined = model.input_volts(channel) - node_volts(channel);
            directed++;
            if (joined - offset > 5e-3 || offset - joined > 5e-3)
                fail($sformatf("Kelvin read of IN%0d: the force moved IN%0d by %.4f V, not %.1f V",
                               channel, channel, joined, offset));
            force_on = 1'b0;
            disable_port();
            request_b(channel, 1'b0);
        end

        // A force on PADS at the LDO rail while the buffer reads the tap
        node1 = 0.9;
        node3 = model.vccd;
        read_both(1, 1'b0, 3, "IN1 with bus B on IN3");
        pads_force_v  = model.vccd + 0.05;
        pads_force_on = 1'b1;
        clocks(20);
        read(2, 1'b0, "IN2 while PADS forces IN3");
        read(1, 1'b0, "IN1 while PADS forces IN3");
        directed++;
        if (model.input_volts(3) < model.vccd + 0.02)
            fail($sformatf("PADS forced to %.3f V left IN3 at %.4f V", pads_force_v, model.input_volts(3)));
        read(3, 1'b1, "bypass of IN3 while PADS forces it");

        // The tester releases PADS before it asks for the next channel
        pads_force_on = 1'b0;
        read_both(0, 1'b0, 0, "bus B on IN0 after PADS forced IN3");

        // Requests that move within bus B's break
        case_name = "busb_req dropped for one clock in the break";
        disable_port();
        request_b(1, 1'b0);
        clocks(5);
        read(2, 1'b0, "IN2 before bus B");
        request_b(1, 1'b1);
        clocks(SYNC_CLOCKS + 8);
        busb_req = 1'b0;
        clocks(1);
        busb_req = 1'b1;
        wait_both(2, 1'b0, 1, case_name);
        directed++;

        read_both(2, 1'b0, 0, "bus B on IN0 before the changes in a break");
        for (int delay = 0; delay <= break_b_clocks + 3; delay += 4) begin
            read_both(2, 1'b0, 1, "bus B on IN1 before a change");
            request_b(3, 1'b1);
            clocks(delay);
            read_both(2, 1'b0, 0, $sformatf("bus B to IN0 %0d clocks into a change to IN3", delay));
        end

        read_both(2, 1'b0, 2, "bus B on IN2 before a one-clock request");
        case_name = "bus B on IN2 after a one-clock request of IN1";
        request_b(1, 1'b1);
        clocks(1);
        request_b(2, 1'b1);
        wait_both(2, 1'b0, 2, case_name);
        directed++;

        // Locked port and reset with bus B requested
        restart();
        request(0, 1'b0, 1'b1);
        request_b(3, 1'b1);
        clocks(40);
        case_name = "bus B requested while locked";
        directed++;
        if (selb !== 4'b0000 || pathb !== 1'b0)
            fail($sformatf("selb %b pathb %b with the port locked", selb, pathb));
        send_bits(KEY, 16);
        wait_both(0, 1'b0, 3, "bus B on IN3 requested before the key");
        directed++;
        restart();
        directed++;
        if (selb !== 4'b0000 || pathb !== 1'b0)
            fail($sformatf("selb %b pathb %b after a reset", selb, pathb));
        request_b(0, 1'b0);
        unlock();
    endtask

    // Constrained-random requests
    // Trim changes are drawn from a stream of their own, so the requests and their
    // holds are those of the seed alone.
    int trim_seed = TRIM_SEED;
    int bus_b_seed = BUS_B_SEED;

    task automatic random_requests();
        int         channel, hold, kind, made, made_b, trim_clock, bus_b_clock, channel_b;
        logic       bypass, enable, bus_b;
        logic [6:0] trim_code;
        string      mode;

        for (int i = 0; i < RANDOM_REQUESTS; i++) begin
            channel = $urandom_range(0, 3);
            bypass  = $urandom_range(0, 3) == 0;
            enable  = $urandom_range(0, 9) != 0;
            kind    = $urandom_range(0, 9);
            if (kind < 4)
                hold = $urandom_range(1, MADE_CLOCKS);
            else if (kind < 6)
                hold = $urandom_range(MADE_CLOCKS, SETTLE_CLOCKS + 10);
            else
                hold = $urandom_range(WAKE_CLOCKS + MADE_CLOCKS, READ_CLOCKS + 20);

            // Move only the nodes whose switches are open
            made   = channel_of(sel);
            made_b = channel_of(selb);
            if (made != 0 && made_b != 0) node0 = draw_volts(0.2, 1.25);
            if (made != 1 && made_b != 1) node1 = draw_volts(0.2, 1.4);
            if (made != 2 && made_b != 2) node2 = draw_volts(0.35, 0.9);

            trim_clock = -1;
            trim_code  = trim_req;
            if ($unsigned($random(trim_seed)) % 3 == 0) begin
                trim_clock = $unsigned($random(trim_seed)) % hold;
                trim_code  = 7'($random(trim_seed));
            end

            // Bus B, from a stream of its own as well
            bus_b_clock = -1;
            bus_b       = busb_req;
            channel_b   = selb_req;
            if ($unsigned($random(bus_b_seed)) % 4 == 0) begin
                bus_b_clock = $unsigned($random(bus_b_seed)) % hold;
                bus_b       = $unsigned($random(bus_b_seed)) % 4 != 0;
                channel_b   = $unsigned($random(bus_b_seed)) % 4;
            end

            mode = path_name(channel, bypass);
            if (!enable)
                mode = {"disabled ", mode};
            if (trim_clock >= 0)
                mode = $sformatf("%s, trim %b at clock %0d", mode, trim_code, trim_clock);
            if (bus_b_clock >= 0 && bus_b)
                mode = $sformatf("%s, bus B on IN%0d at clock %0d", mode, channel_b, bus_b_clock);
            else if (bus_b_clock >= 0)
                mode = $sformatf("%s, bus B off at clock %0d", mode, bus_b_clock);
            case_name = $sformatf("random request %0d (%s for %0d clocks)", i, mode, hold);
            request(channel, bypass, enable);
            for (int clock = 0; clock < hold; clock++) begin
                if (clock == trim_clock)
                    trim_req = trim_code;
                if (clock == bus_b_clock)
                    request_b(channel_b, bus_b);
                test_pin = $urandom_range(0, 1);
                clocks(1);
            end
        end
    endtask

    int unsigned seed = SEED;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        void'($urandom(seed));
        $display("random seed %0d", SEED);

        key_cases();
        read_cases();
        bypass_cases();
        trim_cases();
        bus_b_cases();
        random_requests();
        disable_port();
        request_b(0, 1'b0);
        clocks(4);

        $display("directed cases %0d, random requests %0d", directed, RANDOM_REQUESTS);
        $display("pad checks %0d, worst pad error %.3f mV, unchecked ready rises %0d forced and %0d on buffered IN3",
                 pad_checks, worst_error_v * 1e3, forced_rises, unchecked_rises);
        $display("trim changes %0d, %0d of them while ready, %0d searches at a step of %.4f mV",
                 trim_changes, trim_changes_at_ready, searches, model.trim_step * 1e3);
        $display("bus B: %0d PADS checks, %0d of them Kelvin reads, worst PADS error %.3f mV, unchecked ready rises %0d with PADS forced and %0d with bus B dropped",
                 pads_checks, kelvin_checks, worst_pads_error_v * 1e3, pads_forced_rises, pads_dropped_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
