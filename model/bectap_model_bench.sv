// Model bench: the controller and the port's model through the requests of the
// transistor runs. +sequence=settle makes the steps of benches/model/steps.sp and
// records the tester's voltage. +sequence=ready makes the wake cases, every channel
// change, trim changes of full scale and bus B beside bus A, and checks the pad,
// and PADS while bus B is made, whenever ready rises.
`timescale 1ns / 1ps

module bectap_model_bench;

    // Harness timing, as in benches/lib/harness.spice with t_boot = 1 us
    localparam real BOOT_NS     = 1000.0;
    localparam real READ_LIMIT  = 3.0e-3;
    localparam real KELVIN_LIMIT = 1.0e-3;
    localparam logic [15:0] KEY = 16'hA5C3;

    logic       clk = 1'b0, rst_n = 1'b0, test_pin = 1'b0;
    logic [1:0] sel_req = 2'd0;
    logic       byp_req = 1'b0, en_req = 1'b0;
    logic [3:0] sel;
    logic       byp, buf_en, ready, unlocked;
    logic [6:0] trim_req = '0, trim;
    logic [1:0] selb_req = 2'd0;
    logic       busb_req = 1'b0;
    logic [3:0] selb;
    logic       pathb;
    logic       force_on = 1'b0;
    real        force_v = 0.0;
    logic       pads_force_on = 1'b0;
    real        pads_force_v = 0.0;
    real        node0 = 0.2, node1 = 0.9, node2 = 0.35, node3 = 1.8;
    real        pad, pads;

    bectap_ctrl controller (
        .clk, .rst_n, .test_pin, .sel_req, .byp_req, .en_req, .selb_req, .busb_req,
        .sel, .byp, .buf_en, .ready, .unlocked, .trim_req, .trim, .selb, .pathb
    );

    bectap_model port (
        .node0, .node1, .node2, .node3, .sel, .byp, .buf_en, .force_on, .force_v, .trim, .pad,
        .selb, .pathb, .pads_force_on, .pads_force_v, .pads
    );

    // Clock: first rising edge 249 ns before reset is released
    initial begin
        #(BOOT_NS - 249.0);
        forever begin
            clk = 1'b1;
            #50.0 clk = 1'b0;
            #50.0;
        end
    end

    // Reset and key, MSB first, one bit a clock
    initial begin
        #(BOOT_NS + 1.0) rst_n = 1'b1;
        #199.0;
        for (int bit_index = 15; bit_index >= 0; bit_index--) begin
            test_pin = KEY[bit_index];
            #100.0;
        end
        test_pin = 1'b0;
    end

    // Record of the tester's voltage and the requests
    // A line at every change of the pad, which the model makes once an interval, and
    // a line on each side of a request edge, so that the edge keeps its time.
    integer     record = 0;
    string      record_path;
    logic [2:0] recorded = '0;

    task automatic write_record();
        $fdisplay(record, "%.9e %.9e %0d %0d %0d", $realtime * 1.0e-9, pad, recorded[0], recorded[1], recorded[2]);
    endtask

    initial
        if ($value$plusargs("record=%s", record_path)) begin
            record = $fopen(record_path, "w");
            if (record == 0)
                $fatal(1, "bectap_model_bench: cannot write %s", record_path);
            $fdisplay(record, "time v(tester) v(req_s0) v(req_s1) v(req_byp)");
            write_record();
        end

    always @(pad)
        if (record != 0)
            write_record();

    always @(sel_req, byp_req)
        if (record != 0) begin
            write_record();
            recorded = {byp_req, sel_req};
            write_record();
        end

    // Checks at every rise of ready
    real worst_error = 0.0, worst_pads_error = 0.0;
    int  checks = 0, misses = 0, pads_checks = 0, pads_misses = 0;

    function automatic real selected_node(input logic [3:0] made);
        case (made)
            4'b0001: return node0;
            4'b0010: return node1;
            4'b0100: return node2;
            default: return node3;
        endcase
    endfunction

    function automatic int made_channel(input logic [3:0] made);
        for (int channel = 0; channel < 4; channel++)
            if (made[channel])
                return channel;
        return -1;
    endfunction

    // PADS against the input that bus B joins
    always @(posedge ready)
        if (selb != 0 && !pads_force_on) begin
            real joined, error;
            #1.0;
            joined = port.input_volts(made_channel(selb));
            error  = pads - joined;
            if (error < 0.0)
                error = -error;
            pads_checks++;
            if (error > worst_pads_error)
                worst_pads_error = error;
            if (error > KELVIN_LIMIT)
                pads_misses++;
            $display("ready at %.3f us: selb %b pads %.6f V joined input %.6f V error %.3f mV",
                     $realtime * 1.0e-3, selb, pads, joined, error * 1.0e3);
        end

    always @(posedge ready) begin
        real expected, error;
        if (!force_on && !(sel[3] && !byp)) begin
            #1.0;
            expected = selected_node(sel);
            if (!byp)
                expected += port.trim_offset(trim);
            if (byp)
                expected = expected * port.TESTER_LOAD
                         / (port.TESTER_LOAD + port.SOURCE_OHM + port.bypass_path_ohm(expected));
            error = pad - expected;
            if (error < 0.0)
                error = -error;
            checks++;
            if (error > worst_error)
                worst_error = error;
            if (error > READ_LIMIT)
                misses++;
            $display("ready at %.3f us: sel %b byp %b pad %.6f V expected %.6f V error %.3f mV",
                     $realtime * 1.0e-3, sel, byp, pad, expected, error * 1.0e3);
        end
    end

    // Requests
    task automatic request(input logic [1:0] channel, input logic bypass, input logic enable);
        sel_req = channel;
        byp_req = bypass;
        en_req  = enable;
    endtask

    task automatic at_time(input real ns);
        #(ns - $realtime);
    endtask

    // Edges at the times of benches/model/steps.sp, each 1 ns into its 2 ns ramp
    // The deck forces the pad and holds its first requests from time 0, so they are
    // set once the model has its supplies, still at time 0.
    task automatic settle_sequence();
        wait (port.vdda > 0.0);
        node0    = 1.35;
        node1    = 0.85;
        node2    = 0.35;
        node3    = port.vccd;
        force_v  = port.vdda - 0.3;
        force_on = 1'b1;
        request(2'd0, 1'b1, 1'b1);
        at_time(5601.0);
        force_on = 1'b0;
        request(2'd2, 1'b0, 1'b1);
        at_time(12101.0);
        request(2'd1, 1'b0, 1'b1);
        at_time(16601.0);
        request(2'd0, 1'b0, 1'b1);
        at_time(21101.0);
        request(2'd1, 1'b0, 1'b1);
        at_time(25601.0);
        request(2'd2, 1'b0, 1'b1);
        at_time(30100.0);
    endtask

    task automatic ready_sequence();
        real vdda;
        vdda = port.vdda;

        // Bypass of IN2 with the pad forced to VDDA - 0.3 V, then a read of IN0, as the
        // wake bench does it, and then of IN2 itself
        force_v  = vdda - 0.3;
        force_on = 1'b1;
        request(2'd2, 1'b1, 1'b1);
        #(10000.0 + 1.0) force_on = 1'b0;
        request(2'd0, 1'b0, 1'b1);
        #12000.0;

        force_on = 1'b1;
        request(2'd2, 1'b1, 1'b1);
        #10000.0 force_on = 1'b0;
        request(2'd2, 1'b0, 1'b1);
        #12000.0;

        // Bypass of IN0 with the pad forced to 0.3 V, then a read of IN0
        force_v  = 0.3;
        force_on = 1'b1;
        request(2'd0, 1'b1, 1'b1);
        #10000.0 force_on = 1'b0;
        request(2'd0, 1'b0, 1'b1);
        #12000.0;

        // Disabled, then a read of IN0
        request(2'd0, 1'b0, 1'b0);
        #10000.0 request(2'd0, 1'b0, 1'b1);
        #12000.0;

        // Every change between IN0, IN1 and IN2, and a bypass of IN1 read by the tester
        request(2'd1, 1'b0, 1'b1);
        #10000.0 request(2'd2, 1'b0, 1'b1);
        #10000.0 request(2'd0, 1'b0, 1'b1);
        #10000.0 request(2'd2, 1'b0, 1'b1);
        #10000.0 request(2'd1, 1'b0, 1'b1);
        #10000.0 request(2'd0, 1'b0, 1'b1);
        #10000.0 request(2'd1, 1'b1, 1'b1);
        #12000.0;

        // Trim changes of full scale during a read of IN1, then back to code 0
        request(2'd1, 1'b0, 1'b1);
        #12000.0 trim_req = 7'b0111111;
        #8000.0 trim_req = 7'b1111111;
        #8000.0 trim_req = 7'b0000000;
        #8000.0;

        // Bus B on the LDO rail while the buffer reads IN1, then bus A moves to IN2
        // beside it
        selb_req = 2'd3;
        busb_req = 1'b1;
        #40000.0 request(2'd2, 1'b0, 1'b1);
        #10000.0;

        // Bus B from the rail to IN2 at its bottom, which the buffer reads
        selb_req = 2'd2;
        #40000.0;

        // Kelvin read: the bypass of IN3 with PAD forcing it 0.1 V above its source
        // and bus B on IN3
        force_v  = node3 + 0.1 * (port.SOURCE_OHM + port.bypass_path_ohm(node3)) / port.SOURCE_OHM;
        force_on = 1'b1;
        selb_req = 2'd3;
        request(2'd3, 1'b1, 1'b1);
        #40000.0 force_on = 1'b0;
        busb_req = 1'b0;
        request(2'd0, 1'b0, 1'b1);
        #12000.0;
    endtask

    initial begin
        string sequence_name;
        if (!$value$plusargs("sequence=%s", sequence_name))
            $fatal(1, "bectap_model_bench: no +sequence=settle or +sequence=ready given");
        if (sequence_name == "settle") begin
            settle_sequence();
        end else if (sequence_name == "ready") begin
            #(BOOT_NS);
            ready_sequence();
        end else
            $fatal(1, "bectap_model_bench: unknown sequence %s", sequence_name);

        if (!unlocked)
            $fatal(1, "bectap_model_bench: the controller never unlocked");
        if (record != 0)
            $fclose(record);
        if (sequence_name == "ready") begin
            if (checks == 0)
                $fatal(1, "bectap_model_bench: ready never rose");
            $display("ready checks = %0d", checks);
            $display("ready misses = %0d", misses);
            $display("pads checks = %0d, %0d of them over %.1f mV", pads_checks, pads_misses, KELVIN_LIMIT * 1.0e3);
            $display("pads error %.6f mV", worst_pads_error * 1.0e3);
            $display("pad_error_mv = %.6f", worst_error * 1.0e3);
        end
        $finish;
    end

endmodule
