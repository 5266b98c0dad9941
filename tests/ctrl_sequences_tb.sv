// Directed sequences of the controller: key framing, the ready delay and bus B.
`timescale 1ns / 1ps

module ctrl_sequences_tb;

    localparam logic [15:0] KEY = 16'hA5C3;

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

    int passed = 0;
    int failed = 0;

    bectap_ctrl #(.KEY(KEY)) dut (.*);

    always #50 clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic restart();
        rst_n = 1'b0;
        test_pin = 1'b0;
        en_req = 1'b0;
        byp_req = 1'b0;
        sel_req = 2'd0;
        trim_req = '0;
        selb_req = 2'd0;
        busb_req = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic send_bits(input logic [15:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            test_pin = bits[i];
            @(negedge clk);
        end
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Clocks from a rising edge of buf_en or of any sel to the rise of ready
    task automatic clocks_to_ready(output int count);
        count = 0;
        while (!ready && count < 1000) begin
            @(negedge clk);
            count++;
        end
    endtask

    // Bus B's counts are the controller's own defaults.
    int break_b_clocks  = dut.BREAKB_CLOCKS;
    int settle_b_clocks = dut.SETTLEB_CLOCKS;

    // Bus B's switches at every clock: one channel at most, and only on the closed path switch
    int two_channels = 0;
    int channel_without_path = 0;

    always @(posedge clk) begin
        #1;
        if (!$onehot0(selb))
            two_channels++;
        if (selb != 0 && !pathb)
            channel_without_path++;
    end

    // Clocks from now to the first one at which selb is nonzero, with pathb
    // closed at every clock on the way
    task automatic clocks_to_channel(output int count, output bit path_held);
        count = 0;
        path_held = 1'b1;
        while (selb == 0 && count < 1000) begin
            @(negedge clk);
            count++;
            if (!pathb)
                path_held = 1'b0;
        end
    endtask

    int  count;
    bit  path_held, early_ready;

    initial begin
        // Key straight after reset, then an idle pin at 0 and at 1
        restart();
        send_bits(KEY, 16);
        wait_clocks(4);
        check(unlocked, "key straight after reset unlocks");
        test_pin = 1'b1;
        wait_clocks(40);
        check(unlocked, "idle pin at 1 after the key keeps the port unlocked");
        test_pin = 1'b0;
        wait_clocks(40);
        check(unlocked, "idle pin at 0 after the key keeps the port unlocked");

        // Idle bits before the key, in both phases of the key's first bits
        restart();
        send_bits(16'h0000, 7);
        send_bits(KEY, 16);
        wait_clocks(4);
        check(unlocked, "key after seven idle zeros unlocks");

        restart();
        test_pin = 1'b1;
        wait_clocks(5);
        send_bits(16'b01, 2);
        send_bits(KEY, 16);
        wait_clocks(4);
        check(unlocked, "key after idle ones and a 0,1 prefix unlocks");

        restart();
        send_bits(KEY ^ 16'h0100, 16);
        wait_clocks(4);
        check(!unlocked, "key with one wrong bit stays locked");

        // Enable: the buffer wakes on the parked bus two clocks before the channel
        // closes, and ready rises 80 clocks after buf_en
        restart();
        send_bits(KEY, 16);
        en_req = 1'b1;
        @(posedge buf_en);
        @(negedge clk);
        check(sel == 0 && !byp, "buffer wakes with every path open");
        wait_clocks(1);
        check(sel == 0, "channel still open one clock after the wake");
        wait_clocks(1);
        check(sel == 4'b0001, "channel closed two clocks after the wake");
        clocks_to_ready(count);
        count += 2;
        check(count == 80, $sformatf("ready %0d clocks after an enable, expected 80", count));
        check(sel == 4'b0001 && !byp, "IN0 read made");

        // Channel change: ready 60 clocks after the new sel
        sel_req = 2'd2;
        @(posedge sel[2]);
        @(negedge clk);
        clocks_to_ready(count);
        check(count == 60, $sformatf("ready %0d clocks after a channel change, expected 60", count));
        check(buf_en, "buffer stays on across a channel change");

        // Bypass: buffer off before the switch closes, never both on
        byp_req = 1'b1;
        @(posedge byp);
        check(!buf_en, "buffer off when the bypass switch closes");

        // Leaving bypass with a channel change: the wake count still holds
        sel_req = 2'd1;
        byp_req = 1'b0;
        @(posedge buf_en);
        @(negedge clk);
        clocks_to_ready(count);
        check(count == 80, $sformatf("ready %0d clocks after leaving bypass with a new channel, expected 80", count));

        // A channel change a few clocks after an enable does not shorten the wake
        en_req = 1'b0;
        wait_clocks(5);
        en_req = 1'b1;
        @(posedge buf_en);
        wait_clocks(5);
        sel_req = 2'd3;
        @(negedge clk);
        count = 5;
        while (!ready && count < 1000) begin
            @(negedge clk);
            count++;
        end
        check(count >= 80, $sformatf("ready %0d clocks after an enable with an early channel change, expected 80 or more", count));
        check(sel == 4'b1000, "IN3 selected for a buffered read");

        // Trim: held at 0 while locked, then ready 60 clocks after each new code
        restart();
        trim_req = 7'b1010101;
        wait_clocks(20);
        check(trim == 7'd0, "trim held at 0 while locked");
        send_bits(KEY, 16);
        en_req = 1'b1;
        wait_clocks(4);
        check(trim == 7'b1010101, "trim passed once unlocked");
        @(posedge ready);
        @(negedge clk);
        trim_req = 7'b0111111;
        @(trim);
        #1;
        check(trim == 7'b0111111 && !ready, "ready falls as the new code reaches the port");
        @(negedge clk);
        clocks_to_ready(count);
        check(count == 60, $sformatf("ready %0d clocks after a trim change, expected 60", count));
        rst_n = 1'b0;
        #1;
        check(trim == 7'd0, "reset clears the trim");
        @(negedge clk);
        rst_n = 1'b1;

        // Bus B from off during a read of IN0: the path switch first, the channel
        // BREAKB_CLOCKS later, ready SETTLEB_CLOCKS after the channel
        restart();
        send_bits(KEY, 16);
        en_req = 1'b1;
        @(posedge ready);
        @(negedge clk);
        selb_req = 2'd2;
        busb_req = 1'b1;
        @(posedge pathb);
        #1;
        check(selb == 0, "path switch closes with every bus B channel open");
        @(negedge clk);
        clocks_to_channel(count, path_held);
        check(count == break_b_clocks,
              $sformatf("bus B channel %0d clocks after the path switch, expected %0d", count, break_b_clocks));
        check(selb == 4'b0100 && pathb, "bus B made on IN2");
        check(sel == 4'b0001 && buf_en && !byp, "bus A's read of IN0 untouched by bus B");
        clocks_to_ready(count);
        check(count == settle_b_clocks,
              $sformatf("ready %0d clocks after bus B's channel, expected %0d", count, settle_b_clocks));

        // Change of bus B's channel: selb opens at once and the path switch holds
        selb_req = 2'd0;
        @(negedge selb[2]);
        #1;
        check(selb == 0 && pathb, "old bus B channel opens with the path switch held");
        @(negedge clk);
        clocks_to_channel(count, path_held);
        check(path_held, "path switch held through bus B's break");
        check(count == break_b_clocks,
              $sformatf("bus B break of %0d clocks, expected %0d", count, break_b_clocks));
        check(selb == 4'b0001, "bus B made on IN0, the channel of bus A's read");
        clocks_to_ready(count);
        check(count == settle_b_clocks,
              $sformatf("ready %0d clocks after bus B's change, expected %0d", count, settle_b_clocks));

        // Bus A's change with bus B held: ready from bus A's count alone
        sel_req = 2'd1;
        @(posedge sel[1]);
        @(negedge clk);
        clocks_to_ready(count);
        check(count == 60, $sformatf("ready %0d clocks after bus A's change with bus B held, expected 60", count));
        check(selb == 4'b0001 && pathb, "bus B held through bus A's change");

        // busb_req low: ready no longer waits for bus B, and both switches open on one clock
        selb_req = 2'd3;
        @(negedge selb[0]);
        busb_req = 1'b0;
        @(negedge pathb);
        #1;
        check(selb == 0, "bus B's channel and path switch open on one clock");
        check(ready, "bus A's ready does not wait for a bus B that is not wanted");

        // busb_req low in bus B's settle on bus A's own input: bus A settles again
        selb_req = 2'd1;
        busb_req = 1'b1;
        @(posedge selb[1]);
        wait_clocks(40);
        check(!ready && sel == 4'b0010, "ready low in bus B's settle on IN1, bus A's input");
        busb_req = 1'b0;
        early_ready = 1'b0;
        while (selb[1]) begin
            @(negedge clk);
            if (ready)
                early_ready = 1'b1;
        end
        check(!early_ready && !ready && !pathb, "ready low until bus B has left bus A's input");
        clocks_to_ready(count);
        check(count == 60, $sformatf("ready %0d clocks after bus B left bus A's input early, expected 60", count));

        // Both buses from disabled: the later count is bus B's
        en_req = 1'b0;
        wait_clocks(10);
        sel_req  = 2'd3;
        byp_req  = 1'b1;
        selb_req = 2'd3;
        busb_req = 1'b1;
        en_req   = 1'b1;
        @(posedge selb[3]);
        @(negedge clk);
        clocks_to_ready(count);
        check(count == settle_b_clocks,
              $sformatf("ready %0d clocks after bus B's channel from disabled, expected %0d", count, settle_b_clocks));
        check(sel == 4'b1000 && byp && selb == 4'b1000 && pathb, "Kelvin pair: bypass of IN3 with bus B on IN3");

        // A disable opens both buses on one clock
        en_req = 1'b0;
        @(negedge pathb);
        #1;
        check(sel == 0 && !byp && !buf_en && selb == 0, "disable opens both buses on one clock");
        check(!ready, "ready low while disabled");

        // Reset with bus B made
        en_req = 1'b1;
        @(posedge ready);
        rst_n = 1'b0;
        #1;
        check(selb == 0 && !pathb && sel == 0 && !byp, "reset opens both buses");
        @(negedge clk);
        rst_n = 1'b1;
        wait_clocks(40);
        check(selb == 0 && !pathb, "bus B stays open while locked after a reset");

        check(two_channels == 0, $sformatf("%0d clocks with two bus B channels closed", two_channels));
        check(channel_without_path == 0,
              $sformatf("%0d clocks with a bus B channel closed on an open path switch", channel_without_path));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #4_000_000;
        $display("time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
