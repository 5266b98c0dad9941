// Reset test of the controller: no output bit may be unknown once reset is asserted,
// and the trim code and bus B stay 0 from reset until the key
`timescale 1ns / 1ps

module bectap_ctrl_reset_tb;

    localparam logic [15:0] KEY = 16'hA5C3;

    // Every input starts unknown, the clock and reset too
    logic       clk;
    logic       rst_n;
    logic       test_pin;
    logic [1:0] sel_req;
    logic       byp_req;
    logic       en_req;
    logic [6:0] trim_req;
    logic [1:0] selb_req;
    logic       busb_req;
    logic [3:0] sel;
    logic       byp, buf_en, ready, unlocked;
    logic [6:0] trim;
    logic [3:0] selb;
    logic       pathb;

    bectap_ctrl dut (
        .clk, .rst_n, .test_pin, .sel_req, .byp_req, .en_req, .trim_req, .selb_req, .busb_req,
        .sel, .byp, .buf_en, .ready, .unlocked, .trim, .selb, .pathb
    );

    bit clock_running = 1'b0;
    bit counting = 1'b0;
    int unknowns = 0;
    int samples = 0;
    int trim_set = 0;
    int busb_closed = 0;

    always #50 if (clock_running) clk = ~clk;

    task automatic count_unknowns();
        logic [19:0] outputs;

        outputs = {sel, byp, buf_en, ready, unlocked, trim, selb, pathb};
        samples++;
        for (int i = 0; i < 20; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 50)
                    $display("unknown at %0t: sel %b byp %b buf_en %b ready %b unlocked %b trim %b selb %b pathb %b",
                             $realtime, sel, byp, buf_en, ready, unlocked, trim, selb, pathb);
            end

        // A locked port passes no code, whatever its request
        if (unlocked !== 1'b1 && trim !== 7'd0) begin
            trim_set++;
            if (trim_set <= 50)
                $display("trim %b at %0t with the port locked or in reset", trim, $realtime);
        end
        if (unlocked !== 1'b1 && (selb !== 4'd0 || pathb !== 1'b0)) begin
            busb_closed++;
            if (busb_closed <= 50)
                $display("selb %b pathb %b at %0t with the port locked or in reset", selb, pathb, $realtime);
        end
    endtask

    always @(posedge clk)
        if (counting) begin
            #1;
            count_unknowns();
        end

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic unknown_inputs();
        test_pin = 1'bx;
        sel_req  = 2'bxx;
        byp_req  = 1'bx;
        en_req   = 1'bx;
        trim_req = 7'bx;
        selb_req = 2'bxx;
        busb_req = 1'bx;
    endtask

    task automatic send_key();
        for (int i = 15; i >= 0; i--) begin
            test_pin = KEY[i];
            clocks(1);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset asserted with the clock still unknown
        #200;
        rst_n = 1'b0;
        #1;
        counting = 1'b1;
        count_unknowns();

        clk = 1'b0;
        clock_running = 1'b1;
        clocks(10);

        // Released with every input unknown, then known
        rst_n = 1'b1;
        clocks(20);
        test_pin = 1'b0;
        sel_req  = 2'd0;
        byp_req  = 1'b0;
        en_req   = 1'b0;
        clocks(20);
        trim_req = 7'b1111111;
        selb_req = 2'd1;
        busb_req = 1'b1;
        clocks(20);

        // A read and a bypass once unlocked, at a full-scale code, with bus B
        // joined first on IN1 and then on IN2 itself
        sel_req = 2'd2;
        en_req  = 1'b1;
        send_key();
        clocks(200);
        byp_req = 1'b1;
        clocks(100);
        selb_req = 2'd2;
        clocks(100);

        // Reset in the middle of a clock with the inputs unknown again
        #20;
        unknown_inputs();
        rst_n = 1'b0;
        #1;
        count_unknowns();
        clocks(5);
        rst_n = 1'b1;
        clocks(10);
        test_pin = 1'b1;
        sel_req  = 2'd1;
        byp_req  = 1'b0;
        en_req   = 1'b1;
        trim_req = 7'b0100001;
        selb_req = 2'd3;
        busb_req = 1'b1;
        clocks(40);

        $display("output samples = %0d", samples);
        $display("reset_trim_set = %0d", trim_set);
        $display("reset_busb_closed = %0d", busb_closed);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
