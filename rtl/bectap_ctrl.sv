// Bectap controller: unlocks the port after a 16-bit key on test_pin, then makes
// the requested path with break-before-make and raises ready once the path has
// settled by design time. While locked, the last 16 synchronised test_pin bits
// are compared with the key every clock, so any idle bits may precede it; once
// unlocked, test_pin is ignored until reset.
`timescale 1ns / 1ps

module bectap_ctrl #(
    parameter logic [15:0] KEY           = 16'hA5C3,
    // The series gates open slowly, in up to 0.4 us at ss, 125 C and 3.0 V, and the
    // break must outlast that with the next channel's gate still below threshold.
    parameter int          BREAK_CLOCKS  = 6,
    parameter int          WAKE_CLOCKS   = 80,
    parameter int          SETTLE_CLOCKS = 60
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_pin,
    input  logic [1:0] sel_req,
    input  logic       byp_req,
    input  logic       en_req,
    output logic [3:0] sel,
    output logic       byp,
    output logic       buf_en,
    output logic       ready,
    output logic       unlocked
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CLOCKS > SETTLE_CLOCKS ?
                                        WAKE_CLOCKS + 1 : SETTLE_CLOCKS + 1);

    typedef enum logic [1:0] {
        PATH_OFF,
        PATH_BREAK,
        PATH_MADE
    } path_state_t;

    // Two-flop synchronisers
    logic [4:0] sync_first, sync_second;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
        end else begin
            sync_first  <= {test_pin, sel_req, byp_req, en_req};
            sync_second <= sync_first;
        end
    end

    logic       test_bit, want_bypass, want_enable;
    logic [1:0] want_channel;

    assign {test_bit, want_channel, want_bypass, want_enable} = sync_second;

    // Key match
    logic [15:0] key_shift;
    logic [15:0] key_next;

    assign key_next = {key_shift[14:0], test_bit};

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

    // Path sequencing
    path_state_t            state;
    logic [1:0]             made_channel;
    logic                   made_bypass;
    logic [COUNT_WIDTH-1:0] break_count, settle_count, wake_count;
    logic                   path_wanted, path_differs;

    assign path_wanted  = unlocked && want_enable;
    assign path_differs = (want_channel != made_channel) || (want_bypass != made_bypass);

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
                            if (want_bypass)
                                buf_en <= 1'b0;
                        end
                    end

                    default: begin
                        if (want_bypass)
                            buf_en <= 1'b0;
                        // A bypass request on the break's last clock finds the
                        // buffer still on, so the break is held one more clock
                        // to turn it off before the bypass switch closes.
                        if (break_count > 1) begin
                            break_count <= break_count - 1'b1;
                        end else if (!(want_bypass && buf_en)) begin
                            state        <= PATH_MADE;
                            made_channel <= want_channel;
                            made_bypass  <= want_bypass;
                            sel          <= 4'b0001 << want_channel;
                            byp          <= want_bypass;
                            buf_en       <= !want_bypass;
                            settle_count <= COUNT_WIDTH'(SETTLE_CLOCKS);
                            // A wake count in progress is never shortened by a
                            // channel change; ready waits for the later of both.
                            if (!want_bypass && !buf_en)
                                wake_count <= COUNT_WIDTH'(WAKE_CLOCKS);
                        end
                    end
                endcase
            end
        end
    end

    assign ready = (state == PATH_MADE) && !path_differs
                   && (settle_count == 0) && (wake_count == 0);

endmodule
