// Controller outputs for a deck's requests, as timed events for benches/lib/controls.py
`timescale 1ns / 1ps

module bectap_controls;

    // Key and clock as the harness drives them
    localparam logic [15:0] KEY = 16'hA5C3;
    localparam real PERIOD_NS = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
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

    bectap_ctrl #(.KEY(KEY)) controller (
        .clk, .rst_n, .test_pin, .sel_req, .byp_req, .en_req, .trim_req, .selb_req, .busb_req,
        .sel, .byp, .buf_en, .ready, .unlocked, .trim, .selb, .pathb
    );

    real   boot_ns, stop_ns;
    string requests_path, events_path;
    int    events;

    // The harness's clock crosses half of VCCD 1 ns into each 2 ns edge, first at
    // t_boot - 249 ns, and every input edge is timed the same way.
    initial begin
        if (!$value$plusargs("t_boot_ns=%f", boot_ns) || !$value$plusargs("stop_ns=%f", stop_ns)
            || !$value$plusargs("requests=%s", requests_path) || !$value$plusargs("events=%s", events_path))
            $fatal(1, "controls: needs +t_boot_ns, +stop_ns, +requests and +events");
        if (boot_ns < 250.0)
            $fatal(1, "controls: t_boot of %0.1f ns leaves no clock before reset", boot_ns);
        events = $fopen(events_path, "w");
        if (events == 0)
            $fatal(1, "controls: cannot write %s", events_path);
        #(boot_ns - 249.0);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // Reset from time 0, so that every output has a level there, and the key high
    // over the same windows as the harness's test_pin
    initial begin
        rst_n = 1'b0;
        #(boot_ns + 1.0) rst_n = 1'b1;
    end

    initial begin
        #(boot_ns + 201.0)  test_pin = 1'b1;
        #100.0  test_pin = 1'b0;
        #100.0  test_pin = 1'b1;
        #100.0  test_pin = 1'b0;
        #200.0  test_pin = 1'b1;
        #100.0  test_pin = 1'b0;
        #100.0  test_pin = 1'b1;
        #300.0  test_pin = 1'b0;
        #400.0  test_pin = 1'b1;
        #200.0  test_pin = 1'b0;
    end

    // Requests: one "TIME_NS NAME LEVEL" a line, in time order
    initial begin
        int    handle, fields, level;
        real   when;
        string name;
        bit    known;

        handle = $fopen(requests_path, "r");
        if (handle == 0)
            $fatal(1, "controls: cannot read %s", requests_path);
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%f %s %d\n", when, name, level);
            if (fields <= 0)
                break;
            if (fields != 3)
                $fatal(1, "controls: unreadable request line in %s", requests_path);
            if (when < $realtime)
                $fatal(1, "controls: request %s at %0.3f ns is out of order", name, when);
            #(when - $realtime);
            // Icarus compares strings with == but not in a case statement.
            if (name == "en")
                en_req = level[0];
            else if (name == "byp")
                byp_req = level[0];
            else if (name == "s0")
                sel_req[0] = level[0];
            else if (name == "s1")
                sel_req[1] = level[0];
            else if (name == "sb0")
                selb_req[0] = level[0];
            else if (name == "sb1")
                selb_req[1] = level[0];
            else if (name == "busb")
                busb_req = level[0];
            else begin
                known = 1'b0;
                for (int bit_index = 0; bit_index < 7; bit_index++)
                    if (name == $sformatf("t%0d", bit_index)) begin
                        trim_req[bit_index] = level[0];
                        known = 1'b1;
                    end
                if (!known)
                    $fatal(1, "controls: unknown request %s", name);
            end
        end
        $fclose(handle);
    end

    // Every output edge, with the time at which it leaves the controller
    task automatic record(input string name, input logic level);
        if (level !== 1'b0 && level !== 1'b1)
            $fatal(1, "controls: %s is unknown at %0.3f ns", name, $realtime);
        $fdisplay(events, "%0.3f %s %0d", $realtime, name, level);
    endtask

    always @(sel[0]) record("sel0", sel[0]);
    always @(sel[1]) record("sel1", sel[1]);
    always @(sel[2]) record("sel2", sel[2]);
    always @(sel[3]) record("sel3", sel[3]);
    always @(byp) record("bypass", byp);
    always @(buf_en) record("buf_en", buf_en);
    always @(ready) record("ready", ready);
    always @(unlocked) record("unlocked", unlocked);
    always @(trim[0]) record("trim0", trim[0]);
    always @(trim[1]) record("trim1", trim[1]);
    always @(trim[2]) record("trim2", trim[2]);
    always @(trim[3]) record("trim3", trim[3]);
    always @(trim[4]) record("trim4", trim[4]);
    always @(trim[5]) record("trim5", trim[5]);
    always @(trim[6]) record("trim6", trim[6]);
    always @(selb[0]) record("selb0", selb[0]);
    always @(selb[1]) record("selb1", selb[1]);
    always @(selb[2]) record("selb2", selb[2]);
    always @(selb[3]) record("selb3", selb[3]);
    always @(pathb) record("pathb", pathb);

    initial begin
        #1;
        #(stop_ns - $realtime);
        $fdisplay(events, "%0.3f end 0", $realtime);
        $fclose(events);
        $finish;
    end

endmodule
