// Message format of the sideband between the two dies' logic.
`timescale 1ns / 1ps

package sideband_pkg;

    // content of a message, sent first to last from bit 11
    //   [11:10] kind, [9:6] sequence, [5:4] source, [3:2] held level, [1:0] announced link state
    localparam int CONTENT_BITS = 12;
    localparam int CRC_BITS     = 8;
    localparam int GROUPS       = (CONTENT_BITS + CRC_BITS) / 4;
    localparam int FRAME_BITS   = 5 * GROUPS;     // each group of four bits follows a 1 marker
    localparam int GAP_BITS     = 6;              // zeros after every frame, enough to clear a receiver
    localparam int CLEAR_ZEROS  = 6;              // a frame holds at most 4 zeros in a row

    localparam logic [1:0] HEARTBEAT = 2'd0;
    localparam logic [1:0] REQUEST   = 2'd1;
    localparam logic [1:0] ACK       = 2'd2;

    localparam logic [1:0] SOURCE_FABRIC  = 2'd0;
    localparam logic [1:0] SOURCE_PRBS    = 2'd1;
    localparam logic [1:0] SOURCE_FRAMING = 2'd2;
    localparam logic [1:0] SOURCE_HOLD    = 2'd3;

    localparam logic [1:0] LINK_RESET    = 2'd0;
    localparam logic [1:0] LINK_TRAINING = 2'd1;
    localparam logic [1:0] LINK_TRAINED  = 2'd2;
    localparam logic [1:0] LINK_ALIGNED  = 2'd3;

    // CRC-8 with polynomial x^8 + x^2 + x + 1, zero start, content MSB first
    function automatic logic [CRC_BITS-1:0] crc8(input logic [CONTENT_BITS-1:0] content);
        logic [CRC_BITS-1:0] crc;
        logic                feedback;
        crc = '0;
        for (int index = CONTENT_BITS - 1; index >= 0; index--) begin
            feedback = crc[CRC_BITS-1] ^ content[index];
            crc      = {crc[CRC_BITS-2:0], 1'b0} ^ (feedback ? 8'h07 : 8'h00);
        end
        return crc;
    endfunction

endpackage
