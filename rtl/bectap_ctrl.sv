// Bectap controller. It unlocks the port after a 16-bit key on test_pin, then makes
// the requested path of bus A with break-before-make and raises ready once the
// wake-up and settling counts have run out. A buffer that was off wakes on the
// parked BUS at the end of the break, a few clocks before the channel closes. The
// trim code is registered only while the port is unlocked, and every change of it
// restarts bus A's settle count.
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
    parameter int          SETTLE_CLOCKS = 60
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_pin,
    input  logic [1:0] sel_req,
    input  logic       byp_req,
    input  logic       en_req,
    input  logic [6:0] trim_req,
    output logic [3:0] sel,
    output logic       byp,
    output logic       buf_en,
    output logic       ready,
    output logic       unlocked,
    output logic [6:0] trim
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CLOCKS > SETTLE_CLOCKS ?
                                        WAKE_CLOCKS + 1 : SETTLE_CLOCKS + 1);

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
    } requests_t;

    // Two-flop synchronisers
    requests_t sync_first, sync_second, wanted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
        end else begin
            sync_first  <= {test_pin, trim_req, sel_req, byp_req, en_req};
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
            if (trim_changed)
                settle_count <= COUNT_WIDTH'(SETTLE_CLOCKS);
        end
    end

    assign bus_a_ready = (state == PATH_MADE) && !path_differs
                         && (settle_count == 0) && (wake_count == 0);

    // Ready waits for every bus, and bus A is the only one so far.
    assign ready = bus_a_ready;

endmodule
