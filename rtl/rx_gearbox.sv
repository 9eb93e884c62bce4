// Receive gearbox of one lane, from slicer codes at rx_ck250 to 32-bit words at the set rotation.
`timescale 1ns / 1ps

module rx_gearbox (
    input  logic        rx_ck250,
    input  logic        reset_rx_n,
    input  logic        word_edge,        // rx_ck125 falls at this edge
    input  logic [23:0] rx_d24,           // symbol j in bits (3j, 3j+1, 3j+2) = (low, mid, high)
    input  logic [3:0]  rotation,
    input  logic        deliver,
    input  logic        mark,             // the valid lane's mark for the word now assembled

    output logic [31:0] word_next,        // the word that the next word edge loads
    output logic [31:0] rx_word,          // Gray pairs, bit 31 first
    output logic        rx_valid,
    output logic        word_strobe,      // rx_word was loaded at the last edge
    output logic        frame_hit,
    output logic [3:0]  frame_rotation
);

    // CAPTURE AND DECODE
    logic [23:0] d24_q;
    logic [15:0] levels;                  // symbol j in bits [15-2j -: 2], binary

    // A bubble decodes by its count of ones.
    for (genvar symbol = 0; symbol < 8; symbol++) begin : decode
        assign levels[15 - 2 * symbol -: 2] = {1'b0, d24_q[3 * symbol]}
                                            + {1'b0, d24_q[3 * symbol + 1]}
                                            + {1'b0, d24_q[3 * symbol + 2]};
    end

    // SYMBOL WINDOW
    // The last 32 symbols, oldest in the top bits, so rotation r takes symbols r to r+15.
    logic [63:0] window;

    always_ff @(posedge rx_ck250 or negedge reset_rx_n) begin
        if (!reset_rx_n) begin
            d24_q  <= '0;
            window <= '0;
        end else begin
            d24_q  <= rx_d24;
            window <= {window[47:0], levels};
        end
    end

    // WORD ASSEMBLY
    localparam logic [31:0] FRAMING_LEVELS = 32'h0000_FFFF;

    logic [31:0] levels_word;
    logic [31:0] gray_word;
    logic [15:0] frame_match;
    logic [3:0]  match_rotation;

    assign levels_word = window[63 - 2 * rotation -: 32];
    assign word_next   = gray_word;

    for (genvar symbol = 0; symbol < 16; symbol++) begin : gray
        assign gray_word[31 - 2 * symbol -: 2] = {levels_word[31 - 2 * symbol],
                                                 levels_word[31 - 2 * symbol] ^ levels_word[30 - 2 * symbol]};
    end

    // FRAMING MATCHER
    for (genvar candidate = 0; candidate < 16; candidate++) begin : match
        assign frame_match[candidate] = window[63 - 2 * candidate -: 32] == FRAMING_LEVELS;
    end

    always_comb begin
        match_rotation = 4'd0;
        for (int candidate = 15; candidate >= 0; candidate--)
            if (frame_match[candidate])
                match_rotation = 4'(candidate);
    end

    always_ff @(posedge rx_ck250 or negedge reset_rx_n) begin
        if (!reset_rx_n) begin
            rx_word        <= '0;
            rx_valid       <= 1'b0;
            word_strobe    <= 1'b0;
            frame_hit      <= 1'b0;
            frame_rotation <= 4'd0;
        end else begin
            word_strobe <= word_edge;
            frame_hit   <= word_edge & (|frame_match);
            if (word_edge) begin
                rx_word  <= gray_word;
                rx_valid <= deliver & mark;
                if (|frame_match)
                    frame_rotation <= match_rotation;
            end
        end
    end

endmodule
