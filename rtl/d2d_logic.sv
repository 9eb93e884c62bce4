// Top level of the logic of the 16-lane PAM4 data slice.
`timescale 1ns / 1ps

module d2d_logic (
    input  logic         pclk,
    input  logic         presetn,
    input  logic         die_id,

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
    output logic [271:0] tx_d16,          // lane 16 is the valid lane

    output logic [84:0]  trim_up,
    output logic [84:0]  trim_down,
    output logic [84:0]  trim_fixed,

    output logic [16:0]  cal_clock,
    output logic [16:0]  cal_swap,
    output logic [16:0]  cal_select,
    input  logic [16:0]  cal_decision,
    input  logic [16:0]  cal_valid,

    input  logic         rx_ck250,
    input  logic [407:0] rx_d24,
    output logic         rx_ck125,
    output logic [511:0] rx_word,
    output logic [15:0]  rx_valid,

    output logic [1:0]   sb_out,          // bit 0 clock, bit 1 data
    input  logic [1:0]   sb_in,

    output logic [6:0]   phase,
    output logic         divider_reset
);

    import sideband_pkg::*;

    localparam int DATA_LANES = 16;
    localparam int LANES      = 17;
    localparam int VALID_LANE = 16;

    // Check word of the valid lane: a fabric word carries the 16 marks, then the marks rotated by
    // one bit and XORed with this constant. No held level, framing rotation or PRBS7 window meets
    // the check, and neither does a word boundary off by 1 to 15 symbols, whatever the marks.
    localparam logic [15:0] VALID_CHECK = 16'h6C35;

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
    logic [16:0]  cal_mask;
    logic [15:0]  cal_limit;
    logic         cal_busy;
    logic         cal_done;
    logic         cal_timeout;
    logic         cal_split;
    logic [16:0]  summary_decision;
    logic [16:0]  summary_valid;
    logic [16:0]  summary_unanimous;

    logic         check_clear;
    logic [7:0]   snapshot_sequence;
    logic [7:0]   snapshot_since_clear;

    logic [33:0]  lane_mode;
    logic [33:0]  lane_hold_level;
    logic [67:0]  lane_rotation;
    logic [16:0]  lane_check;
    logic [16:0]  lane_deliver;

    logic [271:0] errors_pclk;
    logic [67:0]  frame_rotation_pclk;
    logic [16:0]  frame_found_pclk;
    logic [16:0]  los_pclk;
    logic [16:0]  active_pclk;
    logic [16:0]  locked_pclk;
    logic [15:0]  check_failures_pclk;

    logic [1:0]   link_state;
    logic         link_claim;
    logic         clear_rx_lost;
    logic         clear_far_restart;
    logic         request_send;
    logic [1:0]   request_source;
    logic [1:0]   request_level;
    logic [1:0]   far_state;
    logic         far_alive;
    logic [1:0]   announced;
    logic         claimed;
    logic         lease;
    logic [1:0]   lease_source;
    logic [1:0]   lease_level;
    logic         rx_lost;
    logic         far_restart;
    logic [3:0]   request_sequence;
    logic         request_acked;
    logic         window;
    logic [7:0]   received_count;
    logic [7:0]   dropped_count;
    logic [7:0]   sent_count;

    apb_regs #(.LANES(LANES)) registers (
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
        .die_id               (die_id),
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
        .cal_split            (cal_split),
        .cal_decision         (summary_decision),
        .cal_valid            (summary_valid),
        .cal_unanimous        (summary_unanimous),
        .check_clear          (check_clear),
        .snapshot_sequence    (snapshot_sequence),
        .snapshot_since_clear (snapshot_since_clear),
        .link_state           (link_state),
        .link_claim           (link_claim),
        .clear_rx_lost        (clear_rx_lost),
        .clear_far_restart    (clear_far_restart),
        .request_send         (request_send),
        .request_source       (request_source),
        .request_level        (request_level),
        .far_state            (far_state),
        .far_alive            (far_alive),
        .announced            (announced),
        .claimed              (claimed),
        .lease                (lease),
        .lease_source         (lease_source),
        .rx_lost              (rx_lost),
        .far_restart          (far_restart),
        .request_sequence     (request_sequence),
        .request_acked        (request_acked),
        .window               (window),
        .received_count       (received_count),
        .dropped_count        (dropped_count),
        .sent_count           (sent_count),
        .valid_check_failures (check_failures_pclk),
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
    cal_engine #(.LANES(LANES)) calibration (
        .pclk              (pclk),
        .presetn           (presetn),
        .start             (cal_start),
        .select            (cal_select_field),
        .swap              (cal_swap_field),
        .votes             (cal_votes),
        .settle            (cal_settle),
        .mask              (cal_mask),
        .limit             (cal_limit),
        .cal_clock         (cal_clock),
        .cal_swap          (cal_swap),
        .cal_select        (cal_select),
        .cal_decision      (cal_decision),
        .cal_valid         (cal_valid),
        .busy              (cal_busy),
        .done              (cal_done),
        .timeout           (cal_timeout),
        .summary_decision  (summary_decision),
        .summary_valid     (summary_valid),
        .summary_unanimous (summary_unanimous),
        .split             (cal_split)
    );

    // SIDEBAND AND LINK
    logic                    send_valid;
    logic [CONTENT_BITS-1:0] send_content;
    logic                    send_taken;
    logic                    message_strobe;
    logic [CONTENT_BITS-1:0] message;
    logic                    drop_strobe;
    logic                    clock_alive;
    logic                    rx_clock_alive;   // the receive clock toggled within 16 word clocks

    sideband_tx sideband_transmit (
        .pclk     (pclk),
        .presetn  (presetn),
        .valid    (send_valid),
        .content  (send_content),
        .taken    (send_taken),
        .sb_clock (sb_out[0]),
        .sb_data  (sb_out[1])
    );

    sideband_rx sideband_receive (
        .sb_clock       (sb_in[0]),
        .sb_data        (sb_in[1]),
        .presetn        (presetn),
        .pclk           (pclk),
        .message_strobe (message_strobe),
        .message        (message),
        .drop_strobe    (drop_strobe),
        .clock_alive    (clock_alive)
    );

    link_layer link (
        .pclk              (pclk),
        .presetn           (presetn),
        .die_id            (die_id),
        .state             (link_state),
        .claim             (link_claim),
        .request_send      (request_send),
        .request_source    (request_source),
        .request_level     (request_level),
        .clear_rx_lost     (clear_rx_lost),
        .clear_far_restart (clear_far_restart),
        .rx_active         (active_pclk[VALID_LANE] && rx_clock_alive),
        .far_state         (far_state),
        .far_alive         (far_alive),
        .announced         (announced),
        .claimed           (claimed),
        .lease             (lease),
        .lease_source      (lease_source),
        .lease_level       (lease_level),
        .rx_lost           (rx_lost),
        .far_restart       (far_restart),
        .request_sequence  (request_sequence),
        .request_acked     (request_acked),
        .window            (window),
        .received_count    (received_count),
        .dropped_count     (dropped_count),
        .sent_count        (sent_count),
        .send_valid        (send_valid),
        .send_content      (send_content),
        .send_taken        (send_taken),
        .message_strobe    (message_strobe),
        .message           (message),
        .drop_strobe       (drop_strobe),
        .clock_alive       (clock_alive)
    );

    // PHASE WALKER
    // The code moves the receive side only, so it needs the far transmitter out of fabric
    // traffic: inside a window that the far die granted, or before this die has announced
    // its receiver trained (the far die then holds tx_ready low).
    logic        phase_free;
    logic [7:0]  step_count;

    sync_bits #(.WIDTH(16)) idle_synchroniser (
        .clock   (pclk),
        .reset_n (presetn),
        .d       (tx_idle),
        .q       (tx_idle_pclk)
    );

    assign phase_free   = window || link_state == LINK_RESET || link_state == LINK_TRAINING;
    assign phase_moving = phase != phase_target;
    assign phase_held   = phase_moving & ~phase_free;

    // The wait restarts whenever the far transmitter may go live, so a step comes only after
    // step_wait free word clocks.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            phase      <= 7'd64;
            step_count <= '0;
        end else if (!phase_moving || !phase_free) begin
            step_count <= '0;
        end else if (step_count + 8'd1 >= phase_step_wait) begin
            step_count <= '0;
            phase      <= (phase_target > phase) ? phase + 7'd1 : phase - 7'd1;
        end else begin
            step_count <= step_count + 8'd1;
        end
    end

    // TRANSMIT
    // A granted far window switches every lane whose own source is fabric words. A data lane
    // takes fabric words only while the valid lane carries marks and the far receiver is
    // aligned, and the valid lane marks each word that it took.
    logic        reset_tx_n;
    logic        partner_ready;
    logic [15:0] marks_tx;
    logic [31:0] valid_word_tx;

    reset_sync reset_tx (
        .clock         (tx_ck250),
        .reset_n       (presetn),
        .clock_reset_n (reset_tx_n)
    );

    assign partner_ready = far_alive && far_state == LINK_ALIGNED;
    assign marks_tx      = tx_ready;
    assign valid_word_tx = {marks_tx, {marks_tx[14:0], marks_tx[15]} ^ VALID_CHECK};

    for (genvar lane = 0; lane < DATA_LANES; lane++) begin : ready
        assign tx_ready[lane] = lane_mode[2 * lane +: 2] == SOURCE_FABRIC
                              && lane_mode[2 * VALID_LANE +: 2] == SOURCE_FABRIC && !lease && partner_ready;
    end

    for (genvar lane = 0; lane < LANES; lane++) begin : transmit
        logic       leased;
        logic [1:0] source;
        logic [1:0] source_level;
        logic [31:0] word;

        assign leased       = lease && lane_mode[2 * lane +: 2] == SOURCE_FABRIC;
        assign source       = leased ? lease_source : lane_mode[2 * lane +: 2];
        assign source_level = leased ? lease_level : lane_hold_level[2 * lane +: 2];
        assign word         = lane == VALID_LANE ? valid_word_tx : tx_word[32 * (lane % DATA_LANES) +: 32];

        tx_gearbox gearbox (
            .pclk          (pclk),
            .presetn       (presetn),
            .tx_ck250      (tx_ck250),
            .reset_ck250_n (reset_tx_n),
            .mode          (source),
            .hold_level    (source_level),
            .tx_word       (word),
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

    // RECEIVE CLOCK WATCH
    // The third bit of a count of the receive clock changes every 16 ns, slower than pclk samples
    // it, so a stopped clock shows within 16 word clocks, well before a snapshot without an answer.
    logic [2:0] rx_count;

    always_ff @(posedge rx_ck250 or negedge reset_rx_n) begin
        if (!reset_rx_n)
            rx_count <= '0;
        else
            rx_count <= rx_count + 3'd1;
    end

    clock_watch rx_clock_watch (
        .pclk    (pclk),
        .presetn (presetn),
        .toggle  (rx_count[2]),
        .alive   (rx_clock_alive)
    );

    // LANE SETTINGS, PCLK TO RECEIVE CLOCK
    // The rotation, check and deliver bits, the receiver's open state and the clear count cross
    // together by a request and acknowledge handshake, so a clear never lands ahead of a setting
    // written before it.
    localparam int SETTINGS = 4 + 1 + 4 * LANES + LANES + LANES;

    logic                rx_open_pclk;
    logic [3:0]          clear_epoch_pclk;
    logic [SETTINGS-1:0] settings_pclk;
    logic [SETTINGS-1:0] settings_launch;
    logic                settings_request;
    logic                settings_ack_rx;
    logic                settings_ack_pclk;

    // Fabric words are delivered only with the link aligned and no window held on the far
    // transmitter, because the valid lane itself carries PRBS7 and framing while it trains.
    assign rx_open_pclk  = link_state == LINK_ALIGNED && !rx_lost && !far_restart && !window;
    assign settings_pclk = {clear_epoch_pclk, rx_open_pclk, lane_rotation, lane_check, lane_deliver};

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

    logic                settings_request_rx;
    logic [3:0]          clear_epoch_rx;
    logic [3:0]          cleared_epoch_rx;  // epoch whose clear the counters have taken
    logic                rx_open;
    logic [4*LANES-1:0]  rotation_rx;
    logic [LANES-1:0]    check_rx;
    logic [LANES-1:0]    deliver_rx;
    logic                clear_rx;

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
            rx_open             <= 1'b0;
            rotation_rx         <= '0;
            check_rx            <= '0;
            deliver_rx          <= '0;
            clear_rx            <= 1'b0;
        end else begin
            clear_rx            <= 1'b0;
            cleared_epoch_rx    <= clear_epoch_rx;
            if (settings_request_rx != settings_ack_rx) begin
                settings_ack_rx <= settings_request_rx;
                {clear_epoch_rx, rx_open, rotation_rx, check_rx, deliver_rx} <= settings_launch;
                clear_rx        <= settings_launch[SETTINGS-1 -: 4] != clear_epoch_rx;
            end
        end
    end

    // RECEIVE LANES
    logic [16*LANES-1:0] errors_rx;
    logic [LANES-1:0]    los_rx;
    logic [LANES-1:0]    locked_rx;
    logic [LANES-1:0]    frame_hit_rx;
    logic [4*LANES-1:0]  frame_rotation_rx;
    logic [31:0]         valid_word_rx;
    logic                valid_word_good;
    logic [15:0]         marks_rx;

    // The valid lane's word is checked as it is assembled, so each mark reaches its data word
    // at the same word edge.
    assign valid_word_good = ({valid_word_rx[30:16], valid_word_rx[31]} ^ VALID_CHECK) == valid_word_rx[15:0];
    assign marks_rx        = (valid_word_good && rx_open) ? valid_word_rx[31:16] : 16'd0;

    logic [LANES-1:0] marks_all;    // the valid lane delivers nothing itself

    assign marks_all = {1'b0, marks_rx};

    logic [32*LANES-1:0] words_rx;
    logic [32*LANES-1:0] assembled_rx;
    logic [LANES-1:0]    delivered_rx;

    assign rx_word       = words_rx[32 * DATA_LANES - 1:0];
    assign rx_valid      = delivered_rx[DATA_LANES-1:0];
    assign valid_word_rx = assembled_rx[32 * VALID_LANE +: 32];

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
            .mark           (marks_all[lane]),
            .word_next      (assembled_rx[32 * lane +: 32]),
            .rx_word        (word),
            .rx_valid       (delivered_rx[lane]),
            .word_strobe    (strobe),
            .frame_hit      (frame_hit_rx[lane]),
            .frame_rotation (frame_rotation_rx[4 * lane +: 4])
        );

        assign words_rx[32 * lane +: 32] = word;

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

    // Failed checks of the valid lane while the receiver is open and the lane delivers.
    logic [15:0] check_failures_rx;

    always_ff @(posedge rx_ck250 or negedge reset_rx_n) begin
        if (!reset_rx_n)
            check_failures_rx <= '0;
        else if (clear_rx)
            check_failures_rx <= '0;
        else if (rx_ck125 && rx_open && deliver_rx[VALID_LANE] && !valid_word_good && check_failures_rx != 16'hFFFF)
            check_failures_rx <= check_failures_rx + 16'd1;
    end

    // SNAPSHOT, RECEIVE SIDE
    // Every request captures the counts and restarts the activity count and the
    // framing flags, so those describe one snapshot period.
    localparam int SNAPSHOT = 4 + 7 + 16 * LANES + LANES + LANES + LANES + 4 * LANES + 16;

    logic                snapshot_request;
    logic                snapshot_request_rx;
    logic                snapshot_ack_rx;
    logic [6:0]          activity_rx;
    logic [LANES-1:0]    frame_seen_rx;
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
                                    frame_seen_rx, frame_rotation_rx, check_failures_rx};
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
    // A request goes out every 16 word clocks. With no answer in 64 word clocks the
    // snapshot ends with the activity bits low, and the open request is reused by the
    // next snapshot instead of sending another, so a late answer is never mistaken.
    localparam logic [6:0] ACTIVE_CYCLES = 7'd16;   // rx_ck250 cycles a period, half the nominal 32

    logic        snapshot_ack_pclk;
    logic [3:0]  period_count;
    logic        snapshot_waiting;
    logic [5:0]  answer_count;
    logic        answered;

    logic [3:0]          snapshot_epoch;
    logic [6:0]          snapshot_activity;
    logic [16*LANES-1:0] snapshot_errors;
    logic [LANES-1:0]    snapshot_los;
    logic [LANES-1:0]    snapshot_locked;
    logic [LANES-1:0]    snapshot_frame;
    logic [4*LANES-1:0]  snapshot_rotation;
    logic [15:0]         snapshot_check_failures;

    assign {snapshot_epoch, snapshot_activity, snapshot_errors, snapshot_los, snapshot_locked,
            snapshot_frame, snapshot_rotation, snapshot_check_failures} = snapshot_rx;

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
            check_failures_pclk  <= '0;
        end else begin

            // A clear restarts the period, so the first snapshot after it holds close
            // to a whole period of cleared counts.
            period_count <= check_clear ? 4'd0 : period_count + 4'd1;

            if (!snapshot_waiting) begin
                if (period_count == 4'd15) begin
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
                check_failures_pclk <= snapshot_check_failures;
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
