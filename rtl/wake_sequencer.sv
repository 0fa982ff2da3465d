// Lervia wake-up sequencer

`timescale 1ns / 1ns

module wake_sequencer #(
    parameter int SETTLE_CYCLES  = 180,
    parameter int RELEASE_CYCLES = 30
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] req_on_raw,
    input  logic [3:0] req_off_raw,
    output logic       bias_en,
    output logic       hold,
    output logic       armed,
    output logic [3:0] req_on,
    output logic [3:0] req_off
);

    localparam int LONGEST = (SETTLE_CYCLES > RELEASE_CYCLES) ? SETTLE_CYCLES : RELEASE_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        OFF,
        SETTLE,
        RELEASE,
        ARMED,
        DISARM,
        REHOLD
    } state_t;

    state_t                state, next_state;
    logic [COUNT_BITS-1:0] count, next_count;
    logic                  enable_meta, enable_sync;

    // Synchronise enable
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // Choose the next state
    always_comb begin
        next_state = state;
        next_count = count;
        case (state)
            OFF:
                if (enable_sync) begin
                    next_state = SETTLE;
                    next_count = COUNT_BITS'(SETTLE_CYCLES - 1);
                end
            SETTLE:
                if (!enable_sync) begin
                    next_state = OFF;
                end else if (count == 0) begin
                    next_state = RELEASE;
                    next_count = COUNT_BITS'(RELEASE_CYCLES - 1);
                end else begin
                    next_count = count - 1'b1;
                end
            RELEASE:
                if (!enable_sync) begin
                    next_state = REHOLD;
                end else if (count == 0) begin
                    next_state = ARMED;
                end else begin
                    next_count = count - 1'b1;
                end
            ARMED:
                if (!enable_sync) next_state = DISARM;
            DISARM:
                next_state = REHOLD;
            REHOLD:
                next_state = OFF;
            default:
                next_state = OFF;
        endcase
    end

    // Register state and outputs
    // The outputs come straight from flip-flops because they drive the analog tile,
    // which must never see a decoding glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= OFF;
            count   <= '0;
            bias_en <= 1'b0;
            hold    <= 1'b1;
            armed   <= 1'b0;
        end else begin
            state   <= next_state;
            count   <= next_count;
            bias_en <= (next_state != OFF);
            hold    <= (next_state != RELEASE) && (next_state != ARMED) && (next_state != DISARM);
            armed   <= (next_state == ARMED);
        end
    end

    // Clamp the requests
    assign req_on  = req_on_raw & {4{armed}};
    assign req_off = req_off_raw & {4{armed}};

endmodule
