// Watch of another clock from pclk, through a flop of that clock's domain that changes slower than pclk.
`timescale 1ns / 1ps

module clock_watch (
    input  logic pclk,
    input  logic presetn,
    input  logic toggle,       // from the watched domain, changing at most every other pclk cycle
    output logic alive         // toggle changed within the last 16 pclk cycles
);

    logic       toggle_sync;
    logic       toggle_seen;
    logic [3:0] quiet;

    sync_bits toggle_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (toggle),
        .q       (toggle_sync)
    );

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            toggle_seen <= 1'b0;
            quiet       <= 4'hF;
            alive       <= 1'b0;
        end else begin
            toggle_seen <= toggle_sync;
            if (toggle_sync != toggle_seen)
                quiet <= '0;
            else if (quiet != 4'hF)
                quiet <= quiet + 4'd1;
            alive <= quiet != 4'hF;
        end
    end

endmodule
