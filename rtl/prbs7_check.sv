// PRBS7 checker of one lane that seeds from the received stream and then runs on its own sequence.
`timescale 1ns / 1ps

module prbs7_check (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        clear,          // zeroes the count and loss of signal, re-seeds
    input  logic        strobe,         // word holds a new word
    input  logic [31:0] word,           // bit 31 first in line order

    output logic [15:0] errors,         // saturating
    output logic        los,            // an all-zero word since the last clear
    output logic        locked
);

    logic [31:0] expected;
    logic        take;
    logic        seed;

    assign take = enable & strobe & ~clear;
    assign seed = take & ~locked & (word != 32'd0);

    // Once seeded the checker runs on its own sequence, so a flipped bit counts once.
    prbs7_gen reference (
        .clock   (clock),
        .reset_n (reset_n),
        .load    (seed),
        .seed    (word[6:0]),
        .advance (take & locked),
        .word    (expected)
    );

    // ERROR COUNT
    logic [5:0]  flipped;
    logic [16:0] total;

    assign flipped = 6'($countones(word ^ expected));

    assign total = {1'b0, errors} + {11'd0, flipped};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            errors <= '0;
            los    <= 1'b0;
            locked <= 1'b0;
        end else if (clear) begin
            errors <= '0;
            los    <= 1'b0;
            locked <= 1'b0;
        end else if (!enable) begin
            locked <= 1'b0;
        end else if (strobe) begin
            if (word == 32'd0)
                los <= 1'b1;
            if (seed)
                locked <= 1'b1;
            if (locked)
                errors <= total[16] ? 16'hFFFF : total[15:0];
        end
    end

endmodule
