// APB3 register block of the data slice, written by hand from the SystemRDL register map.
`timescale 1ns / 1ps

module apb_regs (
    input  logic         pclk,
    input  logic         presetn,

    // APB3
    input  logic [11:0]  paddr,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    // control and phase
    output logic         divider_reset,
    output logic [6:0]   phase_target,
    output logic [7:0]   phase_step_wait,
    input  logic [6:0]   phase_code,
    input  logic         phase_moving,
    input  logic         phase_held,
    input  logic [15:0]  idle_tx_idle,
    input  logic [15:0]  idle_tx_ready,

    // trim codes, lane i in bits [5*i +: 5]
    output logic [79:0]  trim_up,
    output logic [79:0]  trim_down,
    output logic [79:0]  trim_fixed,

    // calibration engine
    output logic         cal_start,
    output logic         cal_select,
    output logic         cal_swap,
    output logic [3:0]   cal_votes,
    output logic [7:0]   cal_settle,
    output logic [15:0]  cal_mask,
    output logic [15:0]  cal_limit,
    input  logic         cal_busy,
    input  logic         cal_done,
    input  logic         cal_timeout,
    input  logic [15:0]  cal_decision,
    input  logic [15:0]  cal_valid,

    // PRBS check and snapshot
    output logic         check_clear,
    input  logic [7:0]   snapshot_sequence,
    input  logic [7:0]   snapshot_since_clear,

    // lanes
    output logic [31:0]  lane_mode,            // 2 bits a lane
    output logic [31:0]  lane_hold_level,      // 2 bits a lane
    output logic [63:0]  lane_rotation,        // 4 bits a lane
    output logic [15:0]  lane_check,
    output logic [15:0]  lane_deliver,
    input  logic [255:0] lane_errors,          // 16 bits a lane
    input  logic [63:0]  lane_frame_rotation,  // 4 bits a lane
    input  logic [15:0]  lane_frame_found,
    input  logic [15:0]  lane_los,
    input  logic [15:0]  lane_active,
    input  logic [15:0]  lane_locked
);

    // ADDRESS DECODE
    localparam logic [11:0] ID              = 12'h000;
    localparam logic [11:0] CONTROL         = 12'h004;
    localparam logic [11:0] PHASE           = 12'h008;
    localparam logic [11:0] PHASE_STATUS    = 12'h00C;
    localparam logic [11:0] IDLE_STATUS     = 12'h010;
    localparam logic [11:0] CAL_CONTROL     = 12'h060;
    localparam logic [11:0] CAL_LANES       = 12'h064;
    localparam logic [11:0] CAL_TIMEOUT     = 12'h068;
    localparam logic [11:0] CAL_STATUS      = 12'h06C;
    localparam logic [11:0] CAL_SUMMARY     = 12'h070;
    localparam logic [11:0] CHECK_CONTROL   = 12'h078;
    localparam logic [11:0] SNAPSHOT_STATUS = 12'h07C;
    localparam logic [11:0] ERROR_SUMMARY   = 12'h080;
    localparam logic [11:0] RX_SUMMARY      = 12'h084;

    localparam logic [31:0] ID_VALUE = {8'h00, 8'd1, 4'd5, 4'd7, 8'd16};

    logic [1:0] index4;
    logic [3:0] index16;
    logic       index2;

    logic hit_trim_up, hit_trim_down, hit_trim_fixed, hit_cal_result;
    logic hit_lane_control, hit_lane_status;
    logic mapped;

    assign index4  = paddr[3:2];
    assign index16 = paddr[5:2];
    assign index2  = paddr[2];

    assign hit_trim_up      = paddr[11:4] == 8'h02 && paddr[1:0] == 2'b00;
    assign hit_trim_down    = paddr[11:4] == 8'h03 && paddr[1:0] == 2'b00;
    assign hit_trim_fixed   = paddr[11:4] == 8'h04 && paddr[1:0] == 2'b00;
    assign hit_cal_result   = paddr[11:3] == 9'h012 && paddr[1:0] == 2'b00;
    assign hit_lane_control = paddr[11:6] == 6'h04 && paddr[1:0] == 2'b00;
    assign hit_lane_status  = paddr[11:6] == 6'h05 && paddr[1:0] == 2'b00;

    always_comb begin
        case (paddr)
            ID, CONTROL, PHASE, PHASE_STATUS, IDLE_STATUS,
            CAL_CONTROL, CAL_LANES, CAL_TIMEOUT, CAL_STATUS, CAL_SUMMARY,
            CHECK_CONTROL, SNAPSHOT_STATUS, ERROR_SUMMARY, RX_SUMMARY:
                mapped = 1'b1;
            default:
                mapped = hit_trim_up | hit_trim_down | hit_trim_fixed | hit_cal_result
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
    logic [31:0] cal_result_q [0:1];
    logic [1:0]  lane_mode_q [0:15];
    logic [1:0]  lane_hold_q [0:15];
    logic [3:0]  lane_rotation_q [0:15];
    logic        lane_check_q [0:15];
    logic        lane_deliver_q [0:15];
    logic [4:0]  trim_up_q [0:15];
    logic [4:0]  trim_down_q [0:15];
    logic [4:0]  trim_fixed_q [0:15];

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            divider_reset   <= 1'b1;
            phase_target    <= 7'd64;
            phase_step_wait <= 8'd4;
            cal_start       <= 1'b0;
            cal_select      <= 1'b0;
            cal_swap        <= 1'b0;
            cal_votes       <= 4'd5;
            cal_settle      <= 8'd8;
            cal_mask        <= 16'hFFFF;
            cal_limit       <= 16'd16;
            check_clear     <= 1'b0;
            cal_result_q[0] <= 32'd0;
            cal_result_q[1] <= 32'd0;
            for (int lane = 0; lane < 16; lane++) begin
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
            cal_start   <= 1'b0;
            check_clear <= 1'b0;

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
                    CAL_LANES:     cal_mask    <= pwdata[15:0];
                    CAL_TIMEOUT:   cal_limit   <= pwdata[15:0];
                    CHECK_CONTROL: check_clear <= pwdata[0];
                    default: ;
                endcase

                for (int slot = 0; slot < 4; slot++) begin
                    if (hit_trim_up)    trim_up_q[4 * index4 + slot]    <= pwdata[8 * slot +: 5];
                    if (hit_trim_down)  trim_down_q[4 * index4 + slot]  <= pwdata[8 * slot +: 5];
                    if (hit_trim_fixed) trim_fixed_q[4 * index4 + slot] <= pwdata[8 * slot +: 5];
                end

                if (hit_cal_result)
                    cal_result_q[index2] <= pwdata;

                if (hit_lane_control) begin
                    lane_mode_q[index16]     <= pwdata[1:0];
                    lane_hold_q[index16]     <= pwdata[3:2];
                    lane_rotation_q[index16] <= pwdata[11:8];
                    lane_check_q[index16]    <= pwdata[12];
                    lane_deliver_q[index16]  <= pwdata[13];
                end
            end
        end
    end

    // FIELD OUTPUTS
    always_comb begin
        for (int lane = 0; lane < 16; lane++) begin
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

    always_comb begin
        read_value = 32'd0;
        case (paddr)
            ID:              read_value = ID_VALUE;
            CONTROL:         read_value[0] = divider_reset;
            PHASE:           read_value = {16'd0, phase_step_wait, 1'b0, phase_target};
            PHASE_STATUS:    read_value = {22'd0, phase_held, phase_moving, 1'b0, phase_code};
            IDLE_STATUS:     read_value = {idle_tx_ready, idle_tx_idle};
            CAL_CONTROL:     read_value = {16'd0, cal_settle, cal_votes, 1'b0, cal_swap, cal_select, cal_start};
            CAL_LANES:       read_value = {16'd0, cal_mask};
            CAL_TIMEOUT:     read_value = {16'd0, cal_limit};
            CAL_STATUS:      read_value = {29'd0, cal_timeout, cal_done, cal_busy};
            CAL_SUMMARY:     read_value = {cal_valid, cal_decision};
            CHECK_CONTROL:   read_value[0] = check_clear;
            SNAPSHOT_STATUS: read_value = {16'd0, snapshot_since_clear, snapshot_sequence};
            ERROR_SUMMARY: begin
                for (int lane = 0; lane < 16; lane++)
                    read_value[lane] = |lane_errors[16 * lane +: 16];
                read_value[31:16] = lane_los;
            end
            RX_SUMMARY:      read_value = {lane_active, lane_frame_found};
            default: begin
                for (int slot = 0; slot < 4; slot++) begin
                    if (hit_trim_up)    read_value[8 * slot +: 5] = trim_up_q[4 * index4 + slot];
                    if (hit_trim_down)  read_value[8 * slot +: 5] = trim_down_q[4 * index4 + slot];
                    if (hit_trim_fixed) read_value[8 * slot +: 5] = trim_fixed_q[4 * index4 + slot];
                end
                if (hit_cal_result)
                    read_value = cal_result_q[index2];
                if (hit_lane_control)
                    read_value = {18'd0, lane_deliver_q[index16], lane_check_q[index16],
                                  lane_rotation_q[index16], 4'd0, lane_hold_q[index16], lane_mode_q[index16]};
                if (hit_lane_status)
                    read_value = {8'd0, lane_locked[index16], lane_active[index16], lane_los[index16],
                                  lane_frame_found[index16], lane_frame_rotation[4 * index16 +: 4],
                                  lane_errors[16 * index16 +: 16]};
            end
        endcase
    end

    assign prdata = (access && !pwrite) ? read_value : 32'd0;

endmodule
