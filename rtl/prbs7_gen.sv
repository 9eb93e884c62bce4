// PRBS7 generator (x^7 + x^6 + 1) giving 32 bits a clock, bit 31 first on the line.
`timescale 1ns / 1ps

module prbs7_gen (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        load,      // state <= seed
    input  logic [6:0]  seed,      // last seven bits in line order, newest in bit 0
    input  logic        advance,   // state moves past word
    output logic [31:0] word       // next 32 bits after the state
);

    logic [6:0] state;

    // 32 steps of the recurrence b[n] = b[n-7] ^ b[n-6], returned as {word, new state}
    function automatic logic [38:0] run32(input logic [6:0] start);
        logic [38:0] stream;
        stream = {start, 32'd0};
        for (int index = 31; index >= 0; index--)
            stream[index] = stream[index + 7] ^ stream[index + 6];
        return {stream[31:0], stream[6:0]};
    endfunction

    logic [6:0] state_next;

    assign {word, state_next} = run32(state);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            state <= 7'h7F;
        else if (load)
            state <= seed;
        else if (advance)
            state <= state_next;
    end

endmodule
