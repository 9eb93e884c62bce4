// Sequencer that clocks the calibration comparators and keeps the majority of their decisions.
`timescale 1ns / 1ps

module cal_engine #(
    parameter int LANES = 17
) (
    input  logic        pclk,
    input  logic        presetn,

    input  logic        start,
    input  logic        select,
    input  logic        swap,
    input  logic [3:0]  votes,
    input  logic [7:0]  settle,
    input  logic [LANES-1:0] mask,
    input  logic [15:0] limit,

    output logic [LANES-1:0] cal_clock,
    output logic [LANES-1:0] cal_swap,
    output logic [LANES-1:0] cal_select,
    input  logic [LANES-1:0] cal_decision,    // asynchronous, stable while cal_valid is high
    input  logic [LANES-1:0] cal_valid,       // asynchronous

    output logic        busy,
    output logic        done,
    output logic        timeout,
    output logic [LANES-1:0] summary_decision,
    output logic [LANES-1:0] summary_valid,
    output logic [LANES-1:0] summary_unanimous,
    output logic        split               // a lane's votes were not all equal
);

    // VALID SYNCHRONISER
    logic [LANES-1:0] valid_sync;

    sync_bits #(.WIDTH(LANES)) valid_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (cal_valid),
        .q       (valid_sync)
    );

    // SEQUENCER
    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        RISE,
        FALL,
        FINISH
    } state_t;

    state_t      state;
    logic [LANES-1:0] lanes;     // lanes of the running step
    logic [3:0]  votes_total;
    logic [3:0]  votes_taken;
    logic [15:0] wait_count;
    logic [LANES-1:0] sampled;   // decision of this vote taken
    logic [LANES-1:0] missed;
    logic [3:0]  ones [0:LANES-1];

    logic [LANES-1:0] arriving;
    logic [LANES-1:0] settled_low;
    logic        wait_over;

    assign arriving    = lanes & valid_sync & ~sampled;
    assign settled_low = ~lanes | ~valid_sync;
    assign wait_over   = wait_count >= limit;

    // An even count keeps a strict majority, so a tie reads as 0.
    function automatic logic majority(input logic [3:0] count, input logic [3:0] total);
        majority = {count, 1'b0} > {1'b0, total};
    endfunction

    logic [LANES-1:0] unanimous;

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            unanimous[lane] = ones[lane] == 4'd0 || ones[lane] == votes_total;
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            state            <= IDLE;
            lanes            <= '0;
            votes_total      <= 4'd0;
            votes_taken      <= 4'd0;
            wait_count       <= '0;
            sampled          <= '0;
            missed           <= '0;
            cal_clock        <= '0;
            cal_swap         <= '0;
            cal_select       <= '0;
            busy             <= 1'b0;
            done             <= 1'b0;
            timeout          <= 1'b0;
            summary_decision <= '0;
            summary_valid    <= '0;
            summary_unanimous <= '0;
            split            <= 1'b0;
            for (int lane = 0; lane < LANES; lane++)
                ones[lane] <= 4'd0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state       <= SETTLE;
                        lanes       <= mask;
                        // zero votes would leave no decision, so it runs one
                        votes_total <= (votes == 4'd0) ? 4'd1 : votes;
                        votes_taken <= 4'd0;
                        wait_count  <= {8'd0, settle};
                        missed      <= '0;
                        cal_swap    <= {LANES{swap}};
                        cal_select  <= {LANES{select}};
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        timeout     <= 1'b0;
                        for (int lane = 0; lane < LANES; lane++)
                            ones[lane] <= 4'd0;
                    end
                end

                SETTLE: begin
                    if (wait_count == 16'd0) begin
                        state      <= RISE;
                        cal_clock  <= lanes;
                        sampled    <= '0;
                    end else begin
                        wait_count <= wait_count - 16'd1;
                    end
                end

                // clock high, wait for each lane's decision
                RISE: begin
                    for (int lane = 0; lane < LANES; lane++) begin
                        if (arriving[lane]) begin
                            ones[lane]      <= ones[lane] + {3'd0, cal_decision[lane]};
                            cal_clock[lane] <= 1'b0;
                        end
                    end
                    sampled <= sampled | arriving;

                    if ((sampled | arriving) == lanes) begin
                        state      <= FALL;
                        wait_count <= '0;
                    end else if (wait_over) begin
                        state      <= FALL;
                        wait_count <= '0;
                        missed     <= missed | (lanes & ~(sampled | arriving));
                        cal_clock  <= '0;
                    end else begin
                        wait_count <= wait_count + 16'd1;
                    end
                end

                // clock low, wait for every valid to fall
                FALL: begin
                    if (&settled_low || wait_over) begin
                        if (!(&settled_low))
                            missed <= missed | (lanes & valid_sync);
                        wait_count  <= '0;
                        votes_taken <= votes_taken + 4'd1;
                        if (votes_taken + 4'd1 >= votes_total) begin
                            state <= FINISH;
                        end else begin
                            state     <= RISE;
                            cal_clock <= lanes;
                            sampled   <= '0;
                        end
                    end else begin
                        wait_count <= wait_count + 16'd1;
                    end
                end

                FINISH: begin
                    for (int lane = 0; lane < LANES; lane++) begin
                        summary_decision[lane]  <= lanes[lane] & majority(ones[lane], votes_total);
                        summary_unanimous[lane] <= lanes[lane] & !missed[lane] & unanimous[lane];
                    end
                    split         <= |(lanes & ~missed & ~unanimous);
                    summary_valid <= lanes & ~missed;
                    timeout       <= |missed;
                    busy          <= 1'b0;
                    done          <= 1'b1;
                    state         <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
