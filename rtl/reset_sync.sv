// Reset that asserts at once and releases on the third edge of the clock it resets.
`timescale 1ns / 1ps

module reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic clock_reset_n
);

    logic [2:0] pipe;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            pipe <= '0;
        else
            pipe <= {pipe[1:0], 1'b1};
    end

    assign clock_reset_n = pipe[2];

endmodule
