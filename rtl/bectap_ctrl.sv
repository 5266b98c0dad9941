// The Bectap controller unlocks the port after a 16-bit key on test_pin, then makes
// the requested path of each bus with break-before-make and raises ready once the
// counts of every wanted bus have run out. Bus A's buffer wakes on the parked BUS a
// few clocks before its channel closes, and a trim change restarts bus A's settle
// count. Bus B closes its path switch to PADS before its first channel and holds it
// through every change of channel, so that the park empties PADS in each break.
`timescale 1ns / 1ps

module bectap_ctrl #(
    parameter logic [15:0] KEY           = 16'hA5C3,
    // The series gates open slowly, in up to 0.4 us at ss, 125 C and 3.0 V, and the
    // break must outlast that with the next channel's gate still below threshold.
    parameter int          BREAK_CLOCKS  = 6,
    // A waking buffer moves PADI within nanoseconds, and the pair's gate carries
    // that step to BUS. BUS is therefore still parked when the buffer wakes, and
    // the channel closes this many clocks later.
    parameter int          PARK_WAKE_CLOCKS = 2,
    parameter int          WAKE_CLOCKS   = 80,
    parameter int          SETTLE_CLOCKS = 60,
    // A bus B channel's open phase rises up to 1.8 us after the request at ss, 125 C
    // and 3.0 V, and the park then empties the tester's 20 pF within 0.4 us.
    parameter int          BREAKB_CLOCKS = 30,
    // Bus B's ON edge rises at no more than 0.4 V/us at ff, -40 C and 3.6 V, and PADS
    // comes within 1 mV of a 1.8 V node 31 us after the request at ss, 125 C, 3.0 V.
    parameter int          SETTLEB_CLOCKS = 350
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_pin,
    input  logic [1:0] sel_req,
    input  logic       byp_req,
    input  logic       en_req,
    input  logic [6:0] trim_req,
    input  logic [1:0] selb_req,
    input  logic       busb_req,
    output logic [3:0] sel,
    output logic       byp,
    output logic       buf_en,
    output logic       ready,
    output logic       unlocked,
    output logic [6:0] trim,
    output logic [3:0] selb,
    output logic       pathb
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CLOCKS > SETTLE_CLOCKS ?
                                        WAKE_CLOCKS + 1 : SETTLE_CLOCKS + 1);
    localparam int COUNTB_WIDTH = $clog2(BREAKB_CLOCKS > SETTLEB_CLOCKS ?
                                         BREAKB_CLOCKS + 1 : SETTLEB_CLOCKS + 1);

    typedef enum logic [1:0] {
        PATH_OFF,
        PATH_BREAK,
        PATH_MADE
    } path_state_t;

    typedef struct packed {
        logic       test;
        logic [6:0] trim;
        logic [1:0] channel;
        logic       bypass;
        logic       enable;
        logic [1:0] channel_b;
        logic       bus_b;
    } requests_t;

    // Two-flop synchronisers
    requests_t sync_first, sync_second, wanted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
        end else begin
            sync_first  <= {test_pin, trim_req, sel_req, byp_req, en_req, selb_req, busb_req};
            sync_second <= sync_first;
        end
    end

    assign wanted = sync_second;

    // Key match
    // Idle bits may precede the key, and test_pin is ignored from the unlock until reset.
    logic [15:0] key_shift;
    logic [15:0] key_next;

    assign key_next = {key_shift[14:0], wanted.test};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            key_shift <= '0;
            unlocked  <= 1'b0;
        end else if (!unlocked) begin
            key_shift <= key_next;
            if (key_next == KEY)
                unlocked <= 1'b1;
        end
    end

    // Trim code
    // The bits of one change of code can pass the synchronisers on adjacent
    // clocks, so the buffer may see a mixed code for a clock. Every step restarts
    // the settle count, so ready still waits from the last one.
    logic [6:0] trim_next;
    logic       trim_changed;

    assign trim_next    = unlocked ? wanted.trim : '0;
    assign trim_changed = trim_next != trim;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= '0;
        else
            trim <= trim_next;
    end

    // Bus B state that bus A's settle count reads
    path_state_t             state_b;
    logic [1:0]              made_channel_b;
    logic [COUNTB_WIDTH-1:0] break_count_b, settle_count_b;
    logic                    bus_b_wanted, bus_b_ready, bus_b_leaves_early;

    assign bus_b_wanted = unlocked && wanted.enable && wanted.bus_b;

    // A bus B channel that is still charging PADS from bus A's own input has moved
    // that input, so when busb_req drops it there, bus A settles again before ready.
    assign bus_b_leaves_early = !bus_b_wanted && ((selb & sel) != 0) && (settle_count_b != 0);

    // Bus A path sequencing
    path_state_t            state;
    logic [1:0]             made_channel;
    logic                   made_bypass;
    logic [COUNT_WIDTH-1:0] break_count, settle_count, wake_count;
    logic                   path_wanted, path_differs, bus_a_ready;

    assign path_wanted  = unlocked && wanted.enable;
    assign path_differs = (wanted.channel != made_channel) || (wanted.bypass != made_bypass);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= PATH_OFF;
            sel          <= '0;
            byp          <= 1'b0;
            buf_en       <= 1'b0;
            made_channel <= '0;
            made_bypass  <= 1'b0;
            break_count  <= '0;
            settle_count <= '0;
            wake_count   <= '0;
        end else begin
            if (settle_count != 0)
                settle_count <= settle_count - 1'b1;
            if (wake_count != 0)
                wake_count <= wake_count - 1'b1;

            if (!path_wanted) begin
                state  <= PATH_OFF;
                sel    <= '0;
                byp    <= 1'b0;
                buf_en <= 1'b0;
            end else begin
                case (state)
                    PATH_OFF: begin
                        state       <= PATH_BREAK;
                        break_count <= COUNT_WIDTH'(BREAK_CLOCKS);
                    end

                    PATH_MADE: begin
                        if (path_differs) begin
                            state       <= PATH_BREAK;
                            break_count <= COUNT_WIDTH'(BREAK_CLOCKS);
                            sel         <= '0;
                            byp         <= 1'b0;
                            // The buffer stays on across a channel change, but
                            // must be off before a bypass switch can close.
                            if (wanted.bypass)
                                buf_en <= 1'b0;
                        end
                    end

                    default: begin
                        if (wanted.bypass)
                            buf_en <= 1'b0;
                        // A bypass request on the break's last clock finds the
                        // buffer still on, so the break is held one more clock
                        // to turn it off before the bypass switch closes.
                        if (break_count > 1) begin
                            break_count <= break_count - 1'b1;
                        end else if (!wanted.bypass && !buf_en) begin
                            // Wake on the parked bus. A wake count in progress is
                            // never shortened by a channel change, because ready
                            // waits for the later of both counts.
                            buf_en      <= 1'b1;
                            break_count <= COUNT_WIDTH'(PARK_WAKE_CLOCKS);
                            wake_count  <= COUNT_WIDTH'(WAKE_CLOCKS);
                        end else if (!(wanted.bypass && buf_en)) begin
                            state        <= PATH_MADE;
                            made_channel <= wanted.channel;
                            made_bypass  <= wanted.bypass;
                            sel          <= 4'b0001 << wanted.channel;
                            byp          <= wanted.bypass;
                            settle_count <= COUNT_WIDTH'(SETTLE_CLOCKS);
                        end
                    end
                endcase
            end

            // The trim moves only the buffer, which drives bus A's pad.
            if (trim_changed || bus_b_leaves_early)
                settle_count <= COUNT_WIDTH'(SETTLE_CLOCKS);
        end
    end

    assign bus_a_ready = (state == PATH_MADE) && !path_differs
                         && (settle_count == 0) && (wake_count == 0);

    // Bus B path sequencing
    // PATHB closes on the parked BUSB and stays closed through every break of bus
    // B, because the tester's 20 pF on PADS must be emptied by the park and never
    // by the input that the next channel joins.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_b        <= PATH_OFF;
            selb           <= '0;
            pathb          <= 1'b0;
            made_channel_b <= '0;
            break_count_b  <= '0;
            settle_count_b <= '0;
        end else begin
            if (settle_count_b != 0)
                settle_count_b <= settle_count_b - 1'b1;

            if (!bus_b_wanted) begin
                state_b <= PATH_OFF;
                selb    <= '0;
                pathb   <= 1'b0;
            end else begin
                case (state_b)
                    PATH_OFF: begin
                        state_b       <= PATH_BREAK;
                        pathb         <= 1'b1;
                        break_count_b <= COUNTB_WIDTH'(BREAKB_CLOCKS);
                    end

                    PATH_MADE: begin
                        if (wanted.channel_b != made_channel_b) begin
                            state_b       <= PATH_BREAK;
                            selb          <= '0;
                            break_count_b <= COUNTB_WIDTH'(BREAKB_CLOCKS);
                        end
                    end

                    default: begin
                        if (break_count_b > 1) begin
                            break_count_b <= break_count_b - 1'b1;
                        end else begin
                            state_b        <= PATH_MADE;
                            made_channel_b <= wanted.channel_b;
                            selb           <= 4'b0001 << wanted.channel_b;
                            settle_count_b <= COUNTB_WIDTH'(SETTLEB_CLOCKS);
                        end
                    end
                endcase
            end
        end
    end

    assign bus_b_ready = (state_b == PATH_MADE) && (wanted.channel_b == made_channel_b)
                         && (settle_count_b == 0);

    // Ready waits for every wanted bus, and for bus A to settle again after bus B
    // leaves its input early
    assign ready = bus_a_ready && !bus_b_leaves_early && (!bus_b_wanted || bus_b_ready);

endmodule
