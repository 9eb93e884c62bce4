// Sideband transmitter: framed messages on a data line beside its own clock at pclk/2.
`timescale 1ns / 1ps

module sideband_tx
    import sideband_pkg::*;
(
    input  logic                    pclk,
    input  logic                    presetn,

    input  logic                    valid,       // content waits to be sent
    input  logic [CONTENT_BITS-1:0] content,
    output logic                    taken,       // content was loaded this clock

    output logic                    sb_clock,
    output logic                    sb_data
);

    localparam int SHIFT_BITS = FRAME_BITS + GAP_BITS;

    logic [SHIFT_BITS-1:0]         shift;
    logic [$clog2(SHIFT_BITS+1)-1:0] bits_left;
    logic [CONTENT_BITS+CRC_BITS-1:0] payload;
    logic [FRAME_BITS-1:0]         frame;

    assign payload = {content, crc8(content)};

    always_comb begin
        for (int group = 0; group < GROUPS; group++)
            frame[FRAME_BITS - 1 - 5 * group -: 5] = {1'b1, payload[CONTENT_BITS + CRC_BITS - 1 - 4 * group -: 4]};
    end

    // A bit slot is two pclk cycles. Data moves on the edge at which sb_clock falls, so it is
    // stable for a whole pclk cycle either side of the far receiver's rising edge. After reset
    // a gap goes out first, which clears a far receiver left in a cut frame.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            sb_clock  <= 1'b0;
            sb_data   <= 1'b0;
            shift     <= '0;
            bits_left <= GAP_BITS;
            taken     <= 1'b0;
        end else begin
            sb_clock <= ~sb_clock;
            taken    <= 1'b0;
            if (sb_clock) begin
                if (bits_left != 0) begin
                    sb_data   <= shift[SHIFT_BITS-1];
                    shift     <= {shift[SHIFT_BITS-2:0], 1'b0};
                    bits_left <= bits_left - 1'b1;
                end else if (valid) begin
                    sb_data   <= frame[FRAME_BITS-1];
                    shift     <= {frame[FRAME_BITS-2:0], {GAP_BITS + 1{1'b0}}};
                    bits_left <= SHIFT_BITS - 1;
                    taken     <= 1'b1;
                end else begin
                    sb_data <= 1'b0;
                end
            end
        end
    end

endmodule
