// Top level of the logic of the 16-lane PAM4 data slice.
`timescale 1ns / 1ps

module d2d_logic (
    input  logic         pclk,
    input  logic         presetn,

    input  logic [11:0]  paddr,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    input  logic [511:0] tx_word,
    input  logic [15:0]  tx_idle,
    output logic [15:0]  tx_ready,
    input  logic         tx_ck250,
    output logic [255:0] tx_d16,

    output logic [79:0]  trim_up,
    output logic [79:0]  trim_down,
    output logic [79:0]  trim_fixed,

    output logic [15:0]  cal_clock,
    output logic [15:0]  cal_swap,
    output logic [15:0]  cal_select,
    input  logic [15:0]  cal_decision,
    input  logic [15:0]  cal_valid,

    input  logic         rx_ck250,
    input  logic [383:0] rx_d24,
    output logic         rx_ck125,
    output logic [511:0] rx_word,
    output logic [15:0]  rx_valid,

    output logic [6:0]   phase,
    output logic         divider_reset
);

    localparam int LANES = 16;

    // REGISTER FIELDS
    logic [6:0]   phase_target;
    logic [7:0]   phase_step_wait;
    logic         phase_moving;
    logic         phase_held;
    logic [15:0]  tx_idle_pclk;

    logic         cal_start;
    logic         cal_select_field;
    logic         cal_swap_field;
    logic [3:0]   cal_votes;
    logic [7:0]   cal_settle;
    logic [15:0]  cal_mask;
    logic [15:0]  cal_limit;
    logic         cal_busy;
    logic         cal_done;
    logic         cal_timeout;
    logic [15:0]  summary_decision;
    logic [15:0]  summary_valid;

    logic         check_clear;
    logic [7:0]   snapshot_sequence;
    logic [7:0]   snapshot_since_clear;

    logic [31:0]  lane_mode;
    logic [31:0]  lane_hold_level;
    logic [63:0]  lane_rotation;
    logic [15:0]  lane_check;
    logic [15:0]  lane_deliver;

    logic [255:0] errors_pclk;
    logic [63:0]  frame_rotation_pclk;
    logic [15:0]  frame_found_pclk;
    logic [15:0]  los_pclk;
    logic [15:0]  active_pclk;
    logic [15:0]  locked_pclk;

    apb_regs registers (
        .pclk                 (pclk),
        .presetn              (presetn),
        .paddr                (paddr),
        .psel                 (psel),
        .penable              (penable),
        .pwrite               (pwrite),
        .pwdata               (pwdata),
        .prdata               (prdata),
        .pready               (pready),
        .pslverr              (pslverr),
        .divider_reset        (divider_reset),
        .phase_target         (phase_target),
        .phase_step_wait      (phase_step_wait),
        .phase_code           (phase),
        .phase_moving         (phase_moving),
        .phase_held           (phase_held),
        .idle_tx_idle         (tx_idle_pclk),
        .idle_tx_ready        (tx_ready),
        .trim_up              (trim_up),
        .trim_down            (trim_down),
        .trim_fixed           (trim_fixed),
        .cal_start            (cal_start),
        .cal_select           (cal_select_field),
        .cal_swap             (cal_swap_field),
        .cal_votes            (cal_votes),
        .cal_settle           (cal_settle),
        .cal_mask             (cal_mask),
        .cal_limit            (cal_limit),
        .cal_busy             (cal_busy),
        .cal_done             (cal_done),
        .cal_timeout          (cal_timeout),
        .cal_decision         (summary_decision),
        .cal_valid            (summary_valid),
        .check_clear          (check_clear),
        .snapshot_sequence    (snapshot_sequence),
        .snapshot_since_clear (snapshot_since_clear),
        .lane_mode            (lane_mode),
        .lane_hold_level      (lane_hold_level),
        .lane_rotation        (lane_rotation),
        .lane_check           (lane_check),
        .lane_deliver         (lane_deliver),
        .lane_errors          (errors_pclk),
        .lane_frame_rotation  (frame_rotation_pclk),
        .lane_frame_found     (frame_found_pclk),
        .lane_los             (los_pclk),
        .lane_active          (active_pclk),
        .lane_locked          (locked_pclk)
    );

    // CALIBRATION ENGINE
    cal_engine calibration (
        .pclk             (pclk),
        .presetn          (presetn),
        .start            (cal_start),
        .select           (cal_select_field),
        .swap             (cal_swap_field),
        .votes            (cal_votes),
        .settle           (cal_settle),
        .mask             (cal_mask),
        .limit            (cal_limit),
        .cal_clock        (cal_clock),
        .cal_swap         (cal_swap),
        .cal_select       (cal_select),
        .cal_decision     (cal_decision),
        .cal_valid        (cal_valid),
        .busy             (cal_busy),
        .done             (cal_done),
        .timeout          (cal_timeout),
        .summary_decision (summary_decision),
        .summary_valid    (summary_valid)
    );

    // IDLE REQUESTS AND PHASE WALKER
    logic        all_quiet;
    logic [7:0]  step_count;

    sync_bits #(.WIDTH(16)) idle_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (tx_idle),
        .q       (tx_idle_pclk)
    );

    assign all_quiet    = &(tx_idle_pclk | ~tx_ready);
    assign phase_moving = phase != phase_target;
    assign phase_held   = phase_moving & ~all_quiet;

    // The wait restarts whenever a lane goes live, so a step comes only after
    // step_wait quiet word clocks.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            phase      <= 7'd64;
            step_count <= '0;
        end else if (!phase_moving || !all_quiet) begin
            step_count <= '0;
        end else if (step_count + 8'd1 >= phase_step_wait) begin
            step_count <= '0;
            phase      <= (phase_target > phase) ? phase + 7'd1 : phase - 7'd1;
        end else begin
            step_count <= step_count + 8'd1;
        end
    end

    // TRANSMIT
    logic reset_tx_n;

    reset_sync reset_tx (
        .clock         (tx_ck250),
        .reset_n       (presetn),
        .clock_reset_n (reset_tx_n)
    );

    for (genvar lane = 0; lane < LANES; lane++) begin : transmit
        assign tx_ready[lane] = lane_mode[2 * lane +: 2] == 2'd0;

        tx_gearbox gearbox (
            .pclk          (pclk),
            .presetn       (presetn),
            .tx_ck250      (tx_ck250),
            .reset_ck250_n (reset_tx_n),
            .mode          (lane_mode[2 * lane +: 2]),
            .hold_level    (lane_hold_level[2 * lane +: 2]),
            .tx_word       (tx_word[32 * lane +: 32]),
            .tx_d16        (tx_d16[16 * lane +: 16])
        );
    end

    // RECEIVE RESET AND WORD CLOCK
    logic reset_rx_n;

    reset_sync reset_rx (
        .clock         (rx_ck250),
        .reset_n       (presetn),
        .clock_reset_n (reset_rx_n)
    );

    always_ff @(posedge rx_ck250 or negedge reset_rx_n) begin
        if (!reset_rx_n)
            rx_ck125 <= 1'b0;
        else
            rx_ck125 <= ~rx_ck125;
    end

    // LANE SETTINGS, PCLK TO RECEIVE CLOCK
    // The rotation, check and deliver bits and the clear count cross together by a
    // request and acknowledge handshake, so a clear never lands ahead of a setting
    // written before it.
    localparam int SETTINGS = 4 + 64 + 16 + 16;

    logic [3:0]          clear_epoch_pclk;
    logic [SETTINGS-1:0] settings_pclk;
    logic [SETTINGS-1:0] settings_launch;
    logic                settings_request;
    logic                settings_ack_rx;
    logic                settings_ack_pclk;

    assign settings_pclk = {clear_epoch_pclk, lane_rotation, lane_check, lane_deliver};

    sync_bits settings_ack_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (settings_ack_rx),
        .q       (settings_ack_pclk)
    );

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            clear_epoch_pclk  <= 4'd0;
            settings_launch   <= '0;
            settings_request  <= 1'b0;
        end else begin
            if (check_clear)
                clear_epoch_pclk <= clear_epoch_pclk + 4'd1;
            if (settings_request == settings_ack_pclk && settings_launch != settings_pclk) begin
                settings_launch  <= settings_pclk;
                settings_request <= ~settings_request;
            end
        end
    end

    logic        settings_request_rx;
    logic [3:0]  clear_epoch_rx;
    logic [3:0]  cleared_epoch_rx;  // epoch whose clear the counters have taken
    logic [63:0] rotation_rx;
    logic [15:0] check_rx;
    logic [15:0] deliver_rx;
    logic        clear_rx;

    sync_bits settings_request_synchroniser (
        .clock   (rx_ck250),
        .reset_n (reset_rx_n),
        .d       (settings_request),
        .q       (settings_request_rx)
    );

    always_ff @(posedge rx_ck250 or negedge reset_rx_n) begin
        if (!reset_rx_n) begin
            settings_ack_rx     <= 1'b0;
            clear_epoch_rx      <= 4'd0;
            cleared_epoch_rx    <= 4'd0;
            rotation_rx         <= '0;
            check_rx            <= '0;
            deliver_rx          <= '0;
            clear_rx            <= 1'b0;
        end else begin
            clear_rx            <= 1'b0;
            cleared_epoch_rx    <= clear_epoch_rx;
            if (settings_request_rx != settings_ack_rx) begin
                settings_ack_rx <= settings_request_rx;
                {clear_epoch_rx, rotation_rx, check_rx, deliver_rx} <= settings_launch;
                clear_rx        <= settings_launch[SETTINGS-1 -: 4] != clear_epoch_rx;
            end
        end
    end

    // RECEIVE LANES
    logic [255:0] errors_rx;
    logic [15:0]  los_rx;
    logic [15:0]  locked_rx;
    logic [15:0]  frame_hit_rx;
    logic [63:0]  frame_rotation_rx;

    for (genvar lane = 0; lane < LANES; lane++) begin : receive
        logic [31:0] word;
        logic        strobe;

        rx_gearbox gearbox (
            .rx_ck250       (rx_ck250),
            .reset_rx_n     (reset_rx_n),
            .word_edge      (rx_ck125),
            .rx_d24         (rx_d24[24 * lane +: 24]),
            .rotation       (rotation_rx[4 * lane +: 4]),
            .deliver        (deliver_rx[lane]),
            .rx_word        (word),
            .rx_valid       (rx_valid[lane]),
            .word_strobe    (strobe),
            .frame_hit      (frame_hit_rx[lane]),
            .frame_rotation (frame_rotation_rx[4 * lane +: 4])
        );

        assign rx_word[32 * lane +: 32] = word;

        prbs7_check prbs_check (
            .clock   (rx_ck250),
            .reset_n (reset_rx_n),
            .enable  (check_rx[lane]),
            .clear   (clear_rx),
            .strobe  (strobe),
            .word    (word),
            .errors  (errors_rx[16 * lane +: 16]),
            .los     (los_rx[lane]),
            .locked  (locked_rx[lane])
        );
    end

    // SNAPSHOT, RECEIVE SIDE
    // Every request captures the counts and restarts the activity count and the
    // framing flags, so those describe one snapshot period.
    localparam int SNAPSHOT = 4 + 7 + 256 + 16 + 16 + 16 + 64;

    logic                snapshot_request;
    logic                snapshot_request_rx;
    logic                snapshot_ack_rx;
    logic [6:0]          activity_rx;
    logic [15:0]         frame_seen_rx;
    logic [SNAPSHOT-1:0] snapshot_rx;
    logic                capture_rx;

    assign capture_rx = snapshot_request_rx != snapshot_ack_rx;

    sync_bits snapshot_request_synchroniser (
        .clock   (rx_ck250),
        .reset_n (reset_rx_n),
        .d       (snapshot_request),
        .q       (snapshot_request_rx)
    );

    always_ff @(posedge rx_ck250 or negedge reset_rx_n) begin
        if (!reset_rx_n) begin
            snapshot_ack_rx     <= 1'b0;
            activity_rx         <= '0;
            frame_seen_rx       <= '0;
            snapshot_rx         <= '0;
        end else begin
            if (capture_rx) begin
                snapshot_ack_rx <= snapshot_request_rx;
                snapshot_rx     <= {cleared_epoch_rx, activity_rx, errors_rx, los_rx, locked_rx,
                                    frame_seen_rx, frame_rotation_rx};
                activity_rx     <= '0;
                frame_seen_rx   <= frame_hit_rx;
            end else begin
                if (activity_rx != 7'h7F)
                    activity_rx <= activity_rx + 7'd1;
                frame_seen_rx <= clear_rx ? frame_hit_rx : (frame_seen_rx | frame_hit_rx);
            end
        end
    end

    // SNAPSHOT, PCLK SIDE
    // A request goes out every 32 word clocks. With no answer in 64 word clocks the
    // snapshot ends with the activity bits low, and the open request is reused by the
    // next snapshot instead of sending another, so a late answer is never mistaken.
    localparam logic [6:0] ACTIVE_CYCLES = 7'd32;   // rx_ck250 cycles a period, half the nominal 64

    logic        snapshot_ack_pclk;
    logic [4:0]  period_count;
    logic        snapshot_waiting;
    logic [5:0]  answer_count;
    logic        answered;

    logic [3:0]   snapshot_epoch;
    logic [6:0]   snapshot_activity;
    logic [255:0] snapshot_errors;
    logic [15:0]  snapshot_los;
    logic [15:0]  snapshot_locked;
    logic [15:0]  snapshot_frame;
    logic [63:0]  snapshot_rotation;

    assign {snapshot_epoch, snapshot_activity, snapshot_errors, snapshot_los, snapshot_locked,
            snapshot_frame, snapshot_rotation} = snapshot_rx;

    assign answered = snapshot_ack_pclk == snapshot_request;

    sync_bits snapshot_ack_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (snapshot_ack_rx),
        .q       (snapshot_ack_pclk)
    );

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            snapshot_request     <= 1'b0;
            period_count         <= '0;
            snapshot_waiting     <= 1'b0;
            answer_count         <= '0;
            snapshot_sequence    <= '0;
            snapshot_since_clear <= '0;
            errors_pclk          <= '0;
            los_pclk             <= '0;
            locked_pclk          <= '0;
            frame_found_pclk     <= '0;
            frame_rotation_pclk  <= '0;
            active_pclk          <= '0;
        end else begin

            // A clear restarts the period, so the first snapshot after it holds close
            // to a whole period of cleared counts.
            period_count <= check_clear ? 5'd0 : period_count + 5'd1;

            if (!snapshot_waiting) begin
                if (period_count == 5'd31) begin
                    snapshot_waiting <= 1'b1;
                    answer_count     <= '0;
                    if (answered)
                        snapshot_request <= ~snapshot_request;
                end
            end else if (answered) begin
                snapshot_waiting    <= 1'b0;
                snapshot_sequence   <= snapshot_sequence + 8'd1;
                errors_pclk         <= snapshot_errors;
                los_pclk            <= snapshot_los;
                locked_pclk         <= snapshot_locked;
                frame_found_pclk    <= snapshot_frame;
                frame_rotation_pclk <= snapshot_rotation;
                active_pclk         <= {LANES{snapshot_activity >= ACTIVE_CYCLES}};
            end else if (answer_count == 6'd63) begin
                snapshot_waiting  <= 1'b0;
                snapshot_sequence <= snapshot_sequence + 8'd1;
                active_pclk       <= '0;
            end else begin
                answer_count <= answer_count + 6'd1;
            end

            // An answered snapshot whose counts predate the clear starts since_clear over.
            if (check_clear)
                snapshot_since_clear <= '0;
            else if (snapshot_waiting && answered && snapshot_epoch != clear_epoch_pclk)
                snapshot_since_clear <= '0;
            else if (snapshot_waiting && (answered || answer_count == 6'd63) && snapshot_since_clear != 8'hFF)
                snapshot_since_clear <= snapshot_since_clear + 8'd1;
        end
    end

endmodule
