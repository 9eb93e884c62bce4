// Transmit gearbox of one lane, from 32-bit words at pclk to 8 symbols a tx_ck250 cycle.
`timescale 1ns / 1ps

module tx_gearbox (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        tx_ck250,
    input  logic        reset_ck250_n,   // presetn synchronised to tx_ck250

    input  logic [1:0]  mode,            // 0 fabric, 1 PRBS7, 2 framing word, 3 held level
    input  logic [1:0]  hold_level,
    input  logic [31:0] tx_word,         // Gray pairs, bit 31 first
    output logic [15:0] tx_d16           // binary levels, symbol s in bits [2s+1:2s]
);

    // WORD SOURCE
    localparam logic [31:0] FRAMING_WORD = 32'h0000_AAAA;  // 8 x level 0, 8 x level 3 in Gray

    logic [31:0] prbs_word;

    // Restarting the generator outside mode 1 makes every PRBS run begin at the same seed.
    prbs7_gen generator (
        .clock   (pclk),
        .reset_n (presetn),
        .load    (mode != 2'd1),
        .seed    (7'h7F),
        .advance (1'b1),
        .word    (prbs_word)
    );

    logic [1:0]  hold_gray;
    logic [31:0] gray_word;
    logic [31:0] levels_pclk;    // symbol k in bits [31-2k:30-2k], binary

    assign hold_gray = {hold_level[1], ^hold_level};

    always_comb begin
        case (mode)
            2'd0:    gray_word = tx_word;
            2'd1:    gray_word = prbs_word;
            2'd2:    gray_word = FRAMING_WORD;
            default: gray_word = {16{hold_gray}};
        endcase
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn)
            levels_pclk <= '0;
        else
            for (int symbol = 0; symbol < 16; symbol++)
                levels_pclk[31 - 2 * symbol -: 2] <= {gray_word[31 - 2 * symbol],
                                                      gray_word[31 - 2 * symbol] ^ gray_word[30 - 2 * symbol]};
    end

    // HALF SELECT
    // tx_ck250 samples pclk-domain registers only on its edges halfway through a pclk
    // cycle. A pclk toggle taken on the falling edge of tx_ck250 marks those edges
    // without sampling anything at an edge where pclk data changes.
    logic toggle_pclk;
    logic toggle_fall;
    logic toggle_rise;
    logic mid_edge;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn)
            toggle_pclk <= 1'b0;
        else
            toggle_pclk <= ~toggle_pclk;
    end

    always_ff @(negedge tx_ck250 or negedge reset_ck250_n) begin
        if (!reset_ck250_n)
            toggle_fall <= 1'b0;
        else
            toggle_fall <= toggle_pclk;
    end

    always_ff @(posedge tx_ck250 or negedge reset_ck250_n) begin
        if (!reset_ck250_n)
            toggle_rise <= 1'b0;
        else
            toggle_rise <= toggle_fall;
    end

    assign mid_edge = toggle_fall != toggle_rise;

    // 32 TO 16
    logic [31:0] levels_ck250;

    always_ff @(posedge tx_ck250 or negedge reset_ck250_n) begin
        if (!reset_ck250_n) begin
            levels_ck250 <= '0;
            tx_d16       <= '0;
        end else if (mid_edge) begin
            levels_ck250 <= levels_pclk;
            for (int symbol = 0; symbol < 8; symbol++)
                tx_d16[2 * symbol +: 2] <= levels_pclk[31 - 2 * symbol -: 2];
        end else begin
            for (int symbol = 0; symbol < 8; symbol++)
                tx_d16[2 * symbol +: 2] <= levels_ck250[15 - 2 * symbol -: 2];
        end
    end

endmodule
