// Sideband receiver: clocked by the far die's sideband clock, messages handed to pclk.
`timescale 1ns / 1ps

module sideband_rx
    import sideband_pkg::*;
(
    input  logic                    sb_clock,
    input  logic                    sb_data,
    input  logic                    presetn,

    input  logic                    pclk,
    output logic                    message_strobe,  // pclk, one cycle
    output logic [CONTENT_BITS-1:0] message,         // pclk, held until the next message
    output logic                    drop_strobe,     // pclk, a bad CRC or a broken frame
    output logic                    clock_alive      // pclk, the far sideband clock toggles
);

    // SIDEBAND CLOCK DOMAIN
    logic reset_sb_n;

    reset_sync reset_sideband (
        .clock         (sb_clock),
        .reset_n       (presetn),
        .clock_reset_n (reset_sb_n)
    );

    typedef enum logic [1:0] {
        HUNT,       // waiting for the first marker
        FRAME,
        RESYNC      // after a broken frame, until a gap
    } state_t;

    state_t                          state;
    logic [2:0]                      zeros;
    logic [$clog2(GROUPS)-1:0]       group;
    logic [2:0]                      position;     // 0 expects a marker, 1 to 4 take data
    logic [CONTENT_BITS+CRC_BITS-1:0] payload;
    logic [CONTENT_BITS-1:0]         held;
    logic                            message_toggle;
    logic                            drop_toggle;
    logic                            gap;
    logic                            clock_toggle;

    assign gap = !sb_data && zeros == 3'(CLEAR_ZEROS - 1);

    always_ff @(posedge sb_clock or negedge reset_sb_n) begin
        if (!reset_sb_n) begin
            state          <= HUNT;
            zeros          <= '0;
            group          <= '0;
            position       <= '0;
            payload        <= '0;
            held           <= '0;
            message_toggle <= 1'b0;
            drop_toggle    <= 1'b0;
            clock_toggle   <= 1'b0;
        end else begin
            clock_toggle <= ~clock_toggle;
            if (sb_data)
                zeros <= '0;
            else if (zeros != 3'(CLEAR_ZEROS))
                zeros <= zeros + 3'd1;

            case (state)
                HUNT: begin
                    if (sb_data) begin
                        state    <= FRAME;
                        group    <= '0;
                        position <= 3'd1;
                    end
                end

                FRAME: begin
                    if (gap) begin
                        // a frame cut short: the bit count starts over
                        state       <= HUNT;
                        drop_toggle <= ~drop_toggle;
                    end else if (position == 3'd0) begin
                        if (sb_data) begin
                            position <= 3'd1;
                        end else begin
                            state       <= RESYNC;
                            drop_toggle <= ~drop_toggle;
                        end
                    end else begin
                        payload <= {payload[CONTENT_BITS+CRC_BITS-2:0], sb_data};
                        if (position == 3'd4) begin
                            position <= 3'd0;
                            if (group == GROUPS - 1) begin
                                state <= HUNT;
                                if (crc8(payload[CONTENT_BITS+CRC_BITS-2 -: CONTENT_BITS])
                                        == {payload[CRC_BITS-2:0], sb_data}) begin
                                    held           <= payload[CONTENT_BITS+CRC_BITS-2 -: CONTENT_BITS];
                                    message_toggle <= ~message_toggle;
                                end else begin
                                    drop_toggle <= ~drop_toggle;
                                end
                            end else begin
                                group <= group + 1'b1;
                            end
                        end else begin
                            position <= position + 3'd1;
                        end
                    end
                end

                default: begin
                    if (gap)
                        state <= HUNT;
                end
            endcase
        end
    end

    // TO PCLK
    // held changes with message_toggle and then rests for at least a frame, so it is stable
    // when the synchronised toggle arrives.
    logic message_sync, message_seen, drop_sync, drop_seen;

    // The far clock toggles clock_toggle every 2 pclk cycles, so 16 cycles without a change mean
    // that the far die is in reset or gone, long before its heartbeats are missed.
    clock_watch far_clock_watch (
        .pclk    (pclk),
        .presetn (presetn),
        .toggle  (clock_toggle),
        .alive   (clock_alive)
    );

    sync_bits message_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (message_toggle),
        .q       (message_sync)
    );

    sync_bits drop_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (drop_toggle),
        .q       (drop_sync)
    );

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            message_seen   <= 1'b0;
            drop_seen      <= 1'b0;
            message_strobe <= 1'b0;
            drop_strobe    <= 1'b0;
            message        <= '0;
        end else begin
            message_seen   <= message_sync;
            drop_seen      <= drop_sync;
            message_strobe <= message_sync != message_seen;
            drop_strobe    <= drop_sync != drop_seen;
            if (message_sync != message_seen)
                message <= held;
        end
    end

endmodule
