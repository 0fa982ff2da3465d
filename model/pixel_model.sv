// Pixel model

`timescale 1ns / 1ps

module pixel_model #(
    parameter real STEP_NS = 1000.0
) (
    input  real  photocurrent,
    input  logic bias_en,
    input  logic hold,
    input  logic ack,
    output logic req_on,
    output logic req_off
);

    `include "pixel_parameters.svh"

    localparam real TWO_PI = 6.283185307179586;

    // Dark current of the 20 x 20 um n-well diode, doubling every 7 C
    localparam real DARK_CURRENT = 40.0e-15 * (2.0 ** ((TEMPERATURE_C - 27.0) / 7.0));

    // Contrast thresholds in ln I
    localparam real THRESHOLD_ON  = TRIP_ON_V / (AMPLIFIER_GAIN * FOLLOWER_GAIN * SLOPE_V);
    localparam real THRESHOLD_OFF = TRIP_OFF_V / (AMPLIFIER_GAIN * FOLLOWER_GAIN * SLOPE_V);

    // Background activity: drift over the distance to the trip point it moves toward
    localparam real BA_RATE_HZ = (DRIFT_V_PER_S < 0.0) ? -DRIFT_V_PER_S / TRIP_ON_V
                                                       : DRIFT_V_PER_S / TRIP_OFF_V;

    real     log_level;          // photoreceptor output, V
    real     follower;           // source follower output, V
    real     follower_at_reset;
    real     drift;              // floating-node drift since the reset opened, V
    real     amplifier;          // change amplifier output, V
    realtime clear_fall;
    realtime on_since;
    realtime off_since;
    logic    reset_closed;
    logic    starting;

    function automatic real settled_level(input real current);
        return LOG_LEVEL_AT_2NA_V + SLOPE_V * $ln(current / 2.0e-9);
    endfunction

    // Bandwidth: the photodiode pole at low light, the amplifier's at high light
    function automatic real bandwidth(input real current);
        return 1.0 / (1.0 / (BANDWIDTH_PER_AMP * current) + 1.0 / BANDWIDTH_MAX_HZ);
    endfunction

    initial begin
        log_level = 0.0;
        follower = 0.0;
        follower_at_reset = 0.0;
        drift = 0.0;
        amplifier = RESET_LEVEL_V;
        clear_fall = -1.0e12;
        on_since = -1.0;
        off_since = -1.0;
        starting = 1'b1;
        req_on = 1'b0;
        req_off = 1'b0;
    end

    // The refractory period runs from the fall of the clear (acknowledge or hold)
    always @(ack or hold) if (!ack && !hold) clear_fall = $realtime;

    always #(STEP_NS) begin : step
        real current;
        real settled;

        current = photocurrent + DARK_CURRENT;

        // Photoreceptor: first order towards its log level; sleep clamps it to vss
        // From the clamp the feedback transistor starts with a large overdrive, so the
        // pole is sped up until the output first comes within 0.02 ln of its level.
        if (!bias_en) begin
            log_level = 0.0;
            starting = 1'b1;
        end else begin
            settled = settled_level(current);
            log_level = settled + (log_level - settled)
                        * $exp(-TWO_PI * bandwidth(current) * (starting ? STARTUP_SPEEDUP : 1.0)
                               * STEP_NS * 1.0e-9);
            if ($abs(log_level - settled) < 0.02 * SLOPE_V) starting = 1'b0;
        end
        follower = FOLLOWER_GAIN * log_level;

        // Change amplifier: held at its reset level while the switch is closed
        reset_closed = !bias_en || hold || ack || ($realtime - clear_fall < REFRACTORY_US * 1.0e3);
        if (reset_closed) begin
            follower_at_reset = follower;
            drift = 0.0;
        end else begin
            drift += DRIFT_V_PER_S * STEP_NS * 1.0e-9;
        end
        settled = RESET_LEVEL_V - AMPLIFIER_GAIN * (follower - follower_at_reset) + drift;
        if (reset_closed) amplifier = RESET_LEVEL_V;
        else amplifier = settled + (amplifier - settled)
                         * $exp(-STEP_NS * 1.0e-3 / AMPLIFIER_TIME_CONSTANT_US);

        // Comparators: a decision stands once the output has stayed past a trip point for the delay
        if (reset_closed || amplifier > RESET_LEVEL_V - TRIP_ON_V) on_since = -1.0;
        else if (on_since < 0.0) on_since = $realtime;
        if (reset_closed || amplifier < RESET_LEVEL_V + TRIP_OFF_V) off_since = -1.0;
        else if (off_since < 0.0) off_since = $realtime;

        // Request latches: the first polarity holds until the acknowledge
        if (!bias_en || (ack && reset_closed)) begin
            req_on <= 1'b0;
            req_off <= 1'b0;
        end else if (!reset_closed && !req_on && !req_off) begin
            if (on_since >= 0.0 && $realtime - on_since >= DELAY_ON_US * 1.0e3) req_on <= 1'b1;
            else if (off_since >= 0.0 && $realtime - off_since >= DELAY_OFF_US * 1.0e3) req_off <= 1'b1;
        end
    end

endmodule
