// Link state, far requests and their responder, carried by the sideband between two dies.
`timescale 1ns / 1ps

module link_layer
    import sideband_pkg::*;
(
    input  logic                    pclk,
    input  logic                    presetn,
    input  logic                    die_id,

    // link_control, request and link_clear registers
    input  logic [1:0]              state,
    input  logic                    claim,
    input  logic                    request_send,
    input  logic [1:0]              request_source,
    input  logic [1:0]              request_level,
    input  logic                    clear_rx_lost,
    input  logic                    clear_far_restart,
    input  logic                    rx_active,        // the receive clock ran in the last snapshot

    // link_status, request_status and sideband_count registers
    output logic [1:0]              far_state,
    output logic                    far_alive,
    output logic [1:0]              announced,
    output logic                    claimed,
    output logic                    lease,
    output logic [1:0]              lease_source,
    output logic [1:0]              lease_level,
    output logic                    rx_lost,
    output logic                    far_restart,
    output logic [3:0]              request_sequence,
    output logic                    request_acked,
    output logic                    window,
    output logic [7:0]              received_count,
    output logic [7:0]              dropped_count,
    output logic [7:0]              sent_count,

    // sideband
    output logic                    send_valid,
    output logic [CONTENT_BITS-1:0] send_content,
    input  logic                    send_taken,
    input  logic                    message_strobe,
    input  logic [CONTENT_BITS-1:0] message,
    input  logic                    drop_strobe,
    input  logic                    clock_alive
);

    localparam int HEARTBEAT_CLOCKS = 200;   // longest quiet time on the sideband
    localparam int SILENCE_CLOCKS   = 640;   // a far die heard from less often is silent
    localparam int RETRY_CLOCKS     = 256;   // repeat of a request until acknowledged, then its renewal
    localparam int LEASE_CLOCKS     = 1024;  // a window ends this long after its last renewal

    logic [1:0] kind_in;
    logic [3:0] sequence_in;
    logic [1:0] source_in;
    logic [1:0] level_in;
    logic [1:0] state_in;

    assign {kind_in, sequence_in, source_in, level_in, state_in} = message;

    // FAR DIE
    logic [9:0] silence;
    logic       far_fell;    // the far die went silent or back to training

    assign far_fell = (far_alive && (!clock_alive || (silence == 10'(SILENCE_CLOCKS - 1) && !message_strobe)))
                    || (message_strobe && far_state >= LINK_TRAINED && state_in <= LINK_TRAINING);

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            far_state      <= LINK_RESET;
            far_alive      <= 1'b0;
            silence        <= '0;
            received_count <= '0;
            dropped_count  <= '0;
        end else begin
            if (message_strobe) begin
                far_state      <= state_in;
                far_alive      <= 1'b1;
                silence        <= '0;
                received_count <= received_count + 8'd1;
            end else if (silence == 10'(SILENCE_CLOCKS - 1) || !clock_alive) begin
                far_alive <= 1'b0;
                far_state <= LINK_RESET;
            end else begin
                silence <= silence + 10'd1;
            end
            if (drop_strobe)
                dropped_count <= dropped_count + 8'd1;
        end
    end

    // STICKY FLAGS AND ANNOUNCED STATE
    // Both flags are taken only while the link is aligned, and hold the announced state at
    // trained, so the far die keeps its fabric words back until the library has realigned.
    logic rx_active_before;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            rx_lost          <= 1'b0;
            far_restart      <= 1'b0;
            rx_active_before <= 1'b0;
        end else begin
            rx_active_before <= rx_active;
            if (clear_rx_lost)
                rx_lost <= 1'b0;
            else if (state == LINK_ALIGNED && rx_active_before && !rx_active)
                rx_lost <= 1'b1;
            if (clear_far_restart)
                far_restart <= 1'b0;
            else if (state == LINK_ALIGNED && far_fell)
                far_restart <= 1'b1;
        end
    end

    assign announced = (state == LINK_ALIGNED && (rx_lost || far_restart)) ? LINK_TRAINED : state;

    // REQUESTER
    logic [1:0] send_kind;
    logic       request_due;
    logic [8:0] retry_count;

    logic [1:0] source_held;
    logic [1:0] level_held;
    logic [3:0] request_sequence_q;

    // from the source latched with the request, so a new request written ahead of its send pulse
    // never opens a window of one clock
    assign window = request_acked && source_held != SOURCE_FABRIC;

    assign request_sequence = request_sequence_q;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            request_sequence_q <= '0;
            source_held        <= SOURCE_FABRIC;
            level_held         <= 2'd0;
            request_acked      <= 1'b1;
            request_due        <= 1'b0;
            retry_count        <= '0;
        end else begin
            if (request_send) begin
                request_sequence_q <= request_sequence_q + 4'd1;
                source_held        <= request_source;
                level_held         <= request_level;
                request_acked      <= 1'b0;
                request_due        <= 1'b1;
                retry_count        <= '0;
            end else begin
                if (message_strobe && kind_in == ACK && sequence_in == request_sequence_q)
                    request_acked <= 1'b1;
                if (send_taken && send_kind == REQUEST)
                    request_due <= 1'b0;
                // repeated until acknowledged, and renewed while a window is held
                if (retry_count == 9'(RETRY_CLOCKS - 1)) begin
                    retry_count <= '0;
                    if (!request_acked || source_held != SOURCE_FABRIC)
                        request_due <= 1'b1;
                end else begin
                    retry_count <= retry_count + 9'd1;
                end
            end
        end
    end

    // RESPONDER
    // A far request switches this die's transmitter once no local window holds it and is
    // acknowledged. One that meets a local window in the same clock goes first on die 1 and
    // second on die 0. A repeated sequence number is acknowledged again and renews the lease.
    logic        served_valid;
    logic [3:0]  served_sequence;
    logic        pending;
    logic [3:0]  pending_sequence;
    logic [1:0]  pending_source;
    logic [1:0]  pending_level;
    logic        ack_due;
    logic [3:0]  ack_sequence;
    logic [1:0]  ack_source;
    logic [1:0]  ack_level;
    logic [10:0] lease_count;

    logic request_in;
    logic repeat_in;
    logic local_first;
    logic grant_new;
    logic grant_pending;

    assign request_in    = message_strobe && kind_in == REQUEST;
    assign repeat_in     = request_in && served_valid && sequence_in == served_sequence;
    assign local_first   = claimed || (claim && !lease && !die_id);
    assign grant_new     = request_in && !repeat_in && (source_in == SOURCE_FABRIC || lease || !local_first);
    assign grant_pending = pending && !claim && !claimed && !request_in;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            served_valid     <= 1'b0;
            served_sequence  <= '0;
            pending          <= 1'b0;
            pending_sequence <= '0;
            pending_source   <= SOURCE_FABRIC;
            pending_level    <= 2'd0;
            ack_due          <= 1'b0;
            ack_sequence     <= '0;
            ack_source       <= SOURCE_FABRIC;
            ack_level        <= 2'd0;
            lease            <= 1'b0;
            lease_source     <= SOURCE_FABRIC;
            lease_level      <= 2'd0;
            lease_count      <= '0;
            claimed          <= 1'b0;
        end else begin
            if (send_taken && send_kind == ACK)
                ack_due <= 1'b0;

            if (grant_new || grant_pending) begin
                served_valid    <= 1'b1;
                served_sequence <= grant_new ? sequence_in : pending_sequence;
                ack_due         <= 1'b1;
                ack_sequence    <= grant_new ? sequence_in : pending_sequence;
                ack_source      <= grant_new ? source_in : pending_source;
                ack_level       <= grant_new ? level_in : pending_level;
                pending         <= 1'b0;
                lease           <= (grant_new ? source_in : pending_source) != SOURCE_FABRIC;
                lease_source    <= grant_new ? source_in : pending_source;
                lease_level     <= grant_new ? level_in : pending_level;
                lease_count     <= 11'(LEASE_CLOCKS);
            end else if (repeat_in) begin
                ack_due     <= 1'b1;
                lease_count <= 11'(LEASE_CLOCKS);
            end else if (request_in) begin
                pending          <= 1'b1;
                pending_sequence <= sequence_in;
                pending_source   <= source_in;
                pending_level    <= level_in;
            end else if (lease) begin
                if (lease_count == 11'd0)
                    lease <= 1'b0;
                else
                    lease_count <= lease_count - 11'd1;
            end

            // a far die back from reset counts its sequence numbers from the start again
            if (far_fell || (message_strobe && state_in == LINK_RESET))
                served_valid <= 1'b0;

            if (!claim)
                claimed <= 1'b0;
            else if (!lease && !grant_new && !grant_pending)
                claimed <= 1'b1;
        end
    end

    // MESSAGES OUT
    logic       announce_due;
    logic [1:0] announced_sent;
    logic [7:0] quiet_count;

    always_comb begin
        send_kind = HEARTBEAT;
        if (ack_due)
            send_kind = ACK;
        else if (request_due)
            send_kind = REQUEST;
    end

    assign send_valid = ack_due || request_due || announce_due || quiet_count == 8'(HEARTBEAT_CLOCKS - 1);

    always_comb begin
        case (send_kind)
            ACK:     send_content = {ACK, ack_sequence, ack_source, ack_level, announced};
            REQUEST: send_content = {REQUEST, request_sequence_q, source_held, level_held, announced};
            default: send_content = {HEARTBEAT, 4'd0, 2'd0, 2'd0, announced};
        endcase
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            announce_due   <= 1'b1;
            announced_sent <= LINK_RESET;
            quiet_count    <= '0;
            sent_count     <= '0;
        end else begin
            if (send_taken) begin
                quiet_count    <= '0;
                sent_count     <= sent_count + 8'd1;
                announced_sent <= send_content[1:0];
                announce_due   <= 1'b0;
            end else begin
                if (quiet_count != 8'(HEARTBEAT_CLOCKS - 1))
                    quiet_count <= quiet_count + 8'd1;
                if (announced != announced_sent)
                    announce_due <= 1'b1;
            end
        end
    end

endmodule
