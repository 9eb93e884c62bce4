// APB3 register block of the data slice, written by hand from the SystemRDL register map.
`timescale 1ns / 1ps

module apb_regs #(
    parameter int LANES = 17
) (
    input  logic                  pclk,
    input  logic                  presetn,

    // APB3
    input  logic [11:0]           paddr,
    input  logic                  psel,
    input  logic                  penable,
    input  logic                  pwrite,
    input  logic [31:0]           pwdata,
    output logic [31:0]           prdata,
    output logic                  pready,
    output logic                  pslverr,

    // identity, control and phase
    input  logic                  die_id,
    output logic                  divider_reset,
    output logic [6:0]            phase_target,
    output logic [7:0]            phase_step_wait,
    input  logic [6:0]            phase_code,
    input  logic                  phase_moving,
    input  logic                  phase_held,
    input  logic [15:0]           idle_tx_idle,
    input  logic [15:0]           idle_tx_ready,

    // trim codes, lane i in bits [5*i +: 5]
    output logic [5*LANES-1:0]    trim_up,
    output logic [5*LANES-1:0]    trim_down,
    output logic [5*LANES-1:0]    trim_fixed,

    // calibration engine
    output logic                  cal_start,
    output logic                  cal_select,
    output logic                  cal_swap,
    output logic [3:0]            cal_votes,
    output logic [7:0]            cal_settle,
    output logic [LANES-1:0]      cal_mask,
    output logic [15:0]           cal_limit,
    input  logic                  cal_busy,
    input  logic                  cal_done,
    input  logic                  cal_timeout,
    input  logic                  cal_split,
    input  logic [LANES-1:0]      cal_decision,
    input  logic [LANES-1:0]      cal_valid,
    input  logic [LANES-1:0]      cal_unanimous,

    // PRBS check and snapshot
    output logic                  check_clear,
    input  logic [7:0]            snapshot_sequence,
    input  logic [7:0]            snapshot_since_clear,

    // link and sideband
    output logic [1:0]            link_state,
    output logic                  link_claim,
    output logic                  clear_rx_lost,
    output logic                  clear_far_restart,
    output logic                  request_send,
    output logic [1:0]            request_source,
    output logic [1:0]            request_level,
    input  logic [1:0]            far_state,
    input  logic                  far_alive,
    input  logic [1:0]            announced,
    input  logic                  claimed,
    input  logic                  lease,
    input  logic [1:0]            lease_source,
    input  logic                  rx_lost,
    input  logic                  far_restart,
    input  logic [3:0]            request_sequence,
    input  logic                  request_acked,
    input  logic                  window,
    input  logic [7:0]            received_count,
    input  logic [7:0]            dropped_count,
    input  logic [7:0]            sent_count,
    input  logic [15:0]           valid_check_failures,

    // lanes
    output logic [2*LANES-1:0]    lane_mode,            // 2 bits a lane
    output logic [2*LANES-1:0]    lane_hold_level,      // 2 bits a lane
    output logic [4*LANES-1:0]    lane_rotation,        // 4 bits a lane
    output logic [LANES-1:0]      lane_check,
    output logic [LANES-1:0]      lane_deliver,
    input  logic [16*LANES-1:0]   lane_errors,          // 16 bits a lane
    input  logic [4*LANES-1:0]    lane_frame_rotation,  // 4 bits a lane
    input  logic [LANES-1:0]      lane_frame_found,
    input  logic [LANES-1:0]      lane_los,
    input  logic [LANES-1:0]      lane_active,
    input  logic [LANES-1:0]      lane_locked
);

    // ADDRESS DECODE
    localparam logic [11:0] ID              = 12'h000;
    localparam logic [11:0] CONTROL         = 12'h004;
    localparam logic [11:0] PHASE           = 12'h008;
    localparam logic [11:0] PHASE_STATUS    = 12'h00C;
    localparam logic [11:0] IDLE_STATUS     = 12'h010;
    localparam logic [11:0] CAL_CONTROL     = 12'h080;
    localparam logic [11:0] CAL_LANES       = 12'h084;
    localparam logic [11:0] CAL_TIMEOUT     = 12'h088;
    localparam logic [11:0] CAL_STATUS      = 12'h08C;
    localparam logic [11:0] CAL_DECISION    = 12'h090;
    localparam logic [11:0] CAL_VALID       = 12'h094;
    localparam logic [11:0] CAL_UNANIMOUS   = 12'h098;
    localparam logic [11:0] CHECK_CONTROL   = 12'h09C;
    localparam logic [11:0] SNAPSHOT_STATUS = 12'h0A0;
    localparam logic [11:0] ERROR_SUMMARY   = 12'h0A4;
    localparam logic [11:0] LOS_SUMMARY     = 12'h0A8;
    localparam logic [11:0] FRAME_SUMMARY   = 12'h0AC;
    localparam logic [11:0] ACTIVE_SUMMARY  = 12'h0B0;
    localparam logic [11:0] LINK_CONTROL    = 12'h100;
    localparam logic [11:0] LINK_STATUS     = 12'h104;
    localparam logic [11:0] LINK_CLEAR      = 12'h108;
    localparam logic [11:0] REQUEST         = 12'h10C;
    localparam logic [11:0] REQUEST_STATUS  = 12'h110;
    localparam logic [11:0] SIDEBAND_COUNT  = 12'h114;
    localparam logic [11:0] VALID_STATUS    = 12'h118;

    localparam logic [23:0] ID_VALUE = {8'd2, 4'd5, 4'd7, 8'(LANES)};
    localparam int TRIM_REGS   = (LANES + 3) / 4;
    localparam int RESULT_REGS = (LANES + 7) / 8;

    logic [2:0] index_trim;
    logic [1:0] index_result;
    logic [4:0] index_lane;

    logic hit_trim_up, hit_trim_down, hit_trim_fixed, hit_tx_result, hit_rx_result;
    logic hit_lane_control, hit_lane_status;
    logic mapped;

    assign index_trim   = paddr[4:2];
    assign index_result = paddr[3:2];
    assign index_lane   = paddr[6:2];

    assign hit_trim_up      = paddr[11:5] == 7'h01 && paddr[1:0] == 2'b00 && index_trim < 3'(TRIM_REGS);
    assign hit_trim_down    = paddr[11:5] == 7'h02 && paddr[1:0] == 2'b00 && index_trim < 3'(TRIM_REGS);
    assign hit_trim_fixed   = paddr[11:5] == 7'h03 && paddr[1:0] == 2'b00 && index_trim < 3'(TRIM_REGS);
    assign hit_tx_result    = paddr[11:4] == 8'h0C && paddr[1:0] == 2'b00 && index_result < 2'(RESULT_REGS);
    assign hit_rx_result    = paddr[11:4] == 8'h0D && paddr[1:0] == 2'b00 && index_result < 2'(RESULT_REGS);
    assign hit_lane_control = paddr[11:7] == 5'h04 && paddr[1:0] == 2'b00 && index_lane < 5'(LANES);
    assign hit_lane_status  = paddr[11:7] == 5'h05 && paddr[1:0] == 2'b00 && index_lane < 5'(LANES);

    always_comb begin
        case (paddr)
            ID, CONTROL, PHASE, PHASE_STATUS, IDLE_STATUS,
            CAL_CONTROL, CAL_LANES, CAL_TIMEOUT, CAL_STATUS, CAL_DECISION, CAL_VALID, CAL_UNANIMOUS,
            CHECK_CONTROL, SNAPSHOT_STATUS, ERROR_SUMMARY, LOS_SUMMARY, FRAME_SUMMARY, ACTIVE_SUMMARY,
            LINK_CONTROL, LINK_STATUS, LINK_CLEAR, REQUEST, REQUEST_STATUS, SIDEBAND_COUNT, VALID_STATUS:
                mapped = 1'b1;
            default:
                mapped = hit_trim_up | hit_trim_down | hit_trim_fixed | hit_tx_result | hit_rx_result
                       | hit_lane_control | hit_lane_status;
        endcase
    end

    // APB HANDSHAKE
    // Zero wait states. Reads are combinational in the access phase, so a status read
    // right after a write that starts the engine already sees it busy.
    logic access, write_enable;

    assign access       = psel & penable;
    assign write_enable = access & pwrite & mapped;
    assign pready       = 1'b1;
    assign pslverr      = access & ~mapped;

    // STORAGE
    logic [31:0] tx_result_q [0:RESULT_REGS-1];
    logic [31:0] rx_result_q [0:RESULT_REGS-1];
    logic [1:0]  lane_mode_q [0:LANES-1];
    logic [1:0]  lane_hold_q [0:LANES-1];
    logic [3:0]  lane_rotation_q [0:LANES-1];
    logic        lane_check_q [0:LANES-1];
    logic        lane_deliver_q [0:LANES-1];
    logic [4:0]  trim_up_q [0:LANES-1];
    logic [4:0]  trim_down_q [0:LANES-1];
    logic [4:0]  trim_fixed_q [0:LANES-1];

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            divider_reset     <= 1'b1;
            phase_target      <= 7'd64;
            phase_step_wait   <= 8'd4;
            cal_start         <= 1'b0;
            cal_select        <= 1'b0;
            cal_swap          <= 1'b0;
            cal_votes         <= 4'd5;
            cal_settle        <= 8'd8;
            cal_mask          <= '1;
            cal_limit         <= 16'd16;
            check_clear       <= 1'b0;
            link_state        <= 2'd0;
            link_claim        <= 1'b0;
            clear_rx_lost     <= 1'b0;
            clear_far_restart <= 1'b0;
            request_send      <= 1'b0;
            request_source    <= 2'd0;
            request_level     <= 2'd0;
            for (int reg_index = 0; reg_index < RESULT_REGS; reg_index++) begin
                tx_result_q[reg_index] <= 32'd0;
                rx_result_q[reg_index] <= 32'd0;
            end
            for (int lane = 0; lane < LANES; lane++) begin
                lane_mode_q[lane]     <= 2'd3;
                lane_hold_q[lane]     <= 2'd0;
                lane_rotation_q[lane] <= 4'd0;
                lane_check_q[lane]    <= 1'b0;
                lane_deliver_q[lane]  <= 1'b0;
                trim_up_q[lane]       <= 5'd16;
                trim_down_q[lane]     <= 5'd16;
                trim_fixed_q[lane]    <= 5'd16;
            end
        end else begin
            // singlepulse fields fall back to zero the clock after a write
            cal_start         <= 1'b0;
            check_clear       <= 1'b0;
            clear_rx_lost     <= 1'b0;
            clear_far_restart <= 1'b0;
            request_send      <= 1'b0;

            if (write_enable) begin
                case (paddr)
                    CONTROL: divider_reset <= pwdata[0];
                    PHASE: begin
                        phase_target    <= pwdata[6:0];
                        phase_step_wait <= pwdata[15:8];
                    end
                    CAL_CONTROL: begin
                        cal_start  <= pwdata[0];
                        cal_select <= pwdata[1];
                        cal_swap   <= pwdata[2];
                        cal_votes  <= pwdata[7:4];
                        cal_settle <= pwdata[15:8];
                    end
                    CAL_LANES:     cal_mask    <= pwdata[LANES-1:0];
                    CAL_TIMEOUT:   cal_limit   <= pwdata[15:0];
                    CHECK_CONTROL: check_clear <= pwdata[0];
                    LINK_CONTROL: begin
                        link_state <= pwdata[1:0];
                        link_claim <= pwdata[4];
                    end
                    LINK_CLEAR: begin
                        clear_rx_lost     <= pwdata[12];
                        clear_far_restart <= pwdata[13];
                    end
                    REQUEST: begin
                        request_source <= pwdata[1:0];
                        request_level  <= pwdata[3:2];
                        request_send   <= pwdata[8];
                    end
                    default: ;
                endcase

                for (int slot = 0; slot < 4; slot++) begin
                    if (4 * index_trim + slot < LANES) begin
                        if (hit_trim_up)    trim_up_q[4 * index_trim + slot]    <= pwdata[8 * slot +: 5];
                        if (hit_trim_down)  trim_down_q[4 * index_trim + slot]  <= pwdata[8 * slot +: 5];
                        if (hit_trim_fixed) trim_fixed_q[4 * index_trim + slot] <= pwdata[8 * slot +: 5];
                    end
                end

                if (hit_tx_result)
                    tx_result_q[index_result] <= pwdata;
                if (hit_rx_result)
                    rx_result_q[index_result] <= pwdata;

                if (hit_lane_control) begin
                    lane_mode_q[index_lane]     <= pwdata[1:0];
                    lane_hold_q[index_lane]     <= pwdata[3:2];
                    lane_rotation_q[index_lane] <= pwdata[11:8];
                    lane_check_q[index_lane]    <= pwdata[12];
                    lane_deliver_q[index_lane]  <= pwdata[13];
                end
            end
        end
    end

    // FIELD OUTPUTS
    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            trim_up[5 * lane +: 5]         = trim_up_q[lane];
            trim_down[5 * lane +: 5]       = trim_down_q[lane];
            trim_fixed[5 * lane +: 5]      = trim_fixed_q[lane];
            lane_mode[2 * lane +: 2]       = lane_mode_q[lane];
            lane_hold_level[2 * lane +: 2] = lane_hold_q[lane];
            lane_rotation[4 * lane +: 4]   = lane_rotation_q[lane];
            lane_check[lane]               = lane_check_q[lane];
            lane_deliver[lane]             = lane_deliver_q[lane];
        end
    end

    // READ MUX
    logic [31:0] read_value;
    logic [LANES-1:0] any_errors;

    always_comb begin
        for (int lane = 0; lane < LANES; lane++)
            any_errors[lane] = |lane_errors[16 * lane +: 16];
    end

    always_comb begin
        read_value = 32'd0;
        case (paddr)
            ID:              read_value = {7'd0, die_id, ID_VALUE};
            CONTROL:         read_value[0] = divider_reset;
            PHASE:           read_value = {16'd0, phase_step_wait, 1'b0, phase_target};
            PHASE_STATUS:    read_value = {22'd0, phase_held, phase_moving, 1'b0, phase_code};
            IDLE_STATUS:     read_value = {idle_tx_ready, idle_tx_idle};
            CAL_CONTROL:     read_value = {16'd0, cal_settle, cal_votes, 1'b0, cal_swap, cal_select, cal_start};
            CAL_LANES:       read_value[LANES-1:0] = cal_mask;
            CAL_TIMEOUT:     read_value = {16'd0, cal_limit};
            CAL_STATUS:      read_value = {28'd0, cal_split, cal_timeout, cal_done, cal_busy};
            CAL_DECISION:    read_value[LANES-1:0] = cal_decision;
            CAL_VALID:       read_value[LANES-1:0] = cal_valid;
            CAL_UNANIMOUS:   read_value[LANES-1:0] = cal_unanimous;
            CHECK_CONTROL:   read_value[0] = check_clear;
            SNAPSHOT_STATUS: read_value = {16'd0, snapshot_since_clear, snapshot_sequence};
            ERROR_SUMMARY:   read_value[LANES-1:0] = any_errors;
            LOS_SUMMARY:     read_value[LANES-1:0] = lane_los;
            FRAME_SUMMARY:   read_value[LANES-1:0] = lane_frame_found;
            ACTIVE_SUMMARY:  read_value[LANES-1:0] = lane_active;
            LINK_CONTROL:    read_value = {27'd0, link_claim, 2'd0, link_state};
            LINK_STATUS:     read_value = {18'd0, far_restart, rx_lost, lease_source, lease, claimed, 2'd0,
                                           announced, 1'b0, far_alive, far_state};
            LINK_CLEAR:      read_value = {18'd0, clear_far_restart, clear_rx_lost, 12'd0};
            REQUEST:         read_value = {23'd0, request_send, 4'd0, request_level, request_source};
            REQUEST_STATUS:  read_value = {26'd0, window, request_acked, request_sequence};
            SIDEBAND_COUNT:  read_value = {8'd0, sent_count, dropped_count, received_count};
            VALID_STATUS:    read_value = {16'd0, valid_check_failures};
            default: begin
                for (int slot = 0; slot < 4; slot++) begin
                    if (4 * index_trim + slot < LANES) begin
                        if (hit_trim_up)    read_value[8 * slot +: 5] = trim_up_q[4 * index_trim + slot];
                        if (hit_trim_down)  read_value[8 * slot +: 5] = trim_down_q[4 * index_trim + slot];
                        if (hit_trim_fixed) read_value[8 * slot +: 5] = trim_fixed_q[4 * index_trim + slot];
                    end
                end
                if (hit_tx_result)
                    read_value = tx_result_q[index_result];
                if (hit_rx_result)
                    read_value = rx_result_q[index_result];
                if (hit_lane_control)
                    read_value = {18'd0, lane_deliver_q[index_lane], lane_check_q[index_lane],
                                  lane_rotation_q[index_lane], 4'd0, lane_hold_q[index_lane], lane_mode_q[index_lane]};
                if (hit_lane_status)
                    read_value = {8'd0, lane_locked[index_lane], lane_active[index_lane], lane_los[index_lane],
                                  lane_frame_found[index_lane], lane_frame_rotation[4 * index_lane +: 4],
                                  lane_errors[16 * index_lane +: 16]};
            end
        endcase
    end

    assign prdata = (access && !pwrite) ? read_value : 32'd0;

endmodule
