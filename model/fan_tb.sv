// Six-wedge fan over an 8 x 8 model array

`timescale 1ns / 1ps

module fan_tb;

    // Fan: six wedges of 60 degrees, white then black densities of 20 to 90 %, axis at the
    // array centre. A pixel sees five darkening borders (ln 0.22 to 0.69) and one
    // lightening border (ln 2.30) each revolution.
    parameter real REVOLUTIONS_PER_S = 10.0;
    parameter int  REVOLUTIONS = 1;
    parameter real BACKGROUND = 2.0e-9;
    parameter real LIGHT_STEP_US = 50.0;
    parameter real STEP_NS = 2000.0;

    localparam int SIDE = 8;
    localparam int PIXELS = SIDE * SIDE;
    localparam int WEDGES = 6;
    localparam int SAMPLES = 3;             // per side of a pixel, for its covered fraction
    localparam real START_US = 1000.0;
    localparam real DEGREES_PER_US = 360.0 * REVOLUTIONS_PER_S * 1.0e-6;
    localparam real PI = 3.141592653589793;

    logic              bias_en = 1'b0;
    logic              hold = 1'b1;
    logic [PIXELS-1:0] ack = '0;
    wire  [PIXELS-1:0] req_on, req_off;
    real               photocurrent [PIXELS];
    real               sample_angle [PIXELS][SAMPLES*SAMPLES];
    real               pixel_angle [PIXELS];
    int                on_events [WEDGES];
    int                off_events [WEDGES];
    int                quiet_events = 0;
    logic              counting = 1'b0;

    // Pixel array
    genvar p;
    generate
        for (p = 0; p < PIXELS; p++) begin : pixel
            pixel_model #(.STEP_NS(STEP_NS)) model (
                .photocurrent(photocurrent[p]), .bias_en(bias_en), .hold(hold), .ack(ack[p]),
                .req_on(req_on[p]), .req_off(req_off[p]));

            // Receiver acknowledges after 1 us
            always @(req_on[p] or req_off[p]) ack[p] <= #1000 (req_on[p] || req_off[p]);

            // Count each request against the wedge whose edge is nearest
            always @(posedge req_on[p]) count(p, 1'b1);
            always @(posedge req_off[p]) count(p, 1'b0);
        end
    endgenerate

    function automatic real wrap(input real degrees);
        real value;
        value = degrees - 360.0 * $floor(degrees / 360.0);
        return value;
    endfunction

    // Angle of a point on the turning fan: a still pixel meets the wedges in rising order
    function automatic real fan_angle(input real degrees);
        return wrap(degrees + DEGREES_PER_US * ($realtime / 1.0e3 - START_US));
    endfunction

    // Share of the light that each wedge passes
    function automatic real shade(input int wedge);
        case (wedge)
            0: return 1.0;
            1: return 0.8;
            2: return 0.6;
            3: return 0.4;
            4: return 0.2;
            default: return 0.1;
        endcase
    endfunction

    // Count a request against the wedge whose leading border is nearest
    task automatic count(input int index, input logic on);
        int wedge;
        if (!counting) begin
            if ($realtime < START_US * 1.0e3) quiet_events++;
            return;
        end
        wedge = int'($floor(wrap(fan_angle(pixel_angle[index]) + 30.0) / 60.0)) % WEDGES;
        if (on) on_events[wedge]++;
        else off_events[wedge]++;
    endtask

    // Set each pixel's light from the shades over its area
    task automatic shine();
        for (int i = 0; i < PIXELS; i++) begin
            real light;
            light = 0.0;
            for (int s = 0; s < SAMPLES * SAMPLES; s++)
                light += ($realtime < START_US * 1.0e3) ? 1.0
                         : shade(int'($floor(fan_angle(sample_angle[i][s]) / 60.0)) % WEDGES);
            photocurrent[i] = BACKGROUND * light / (SAMPLES * SAMPLES);
        end
    endtask

    initial begin
        real x, y;
        int  total_on, total_off;

        // Place the pixels on a unit pitch about the axis
        for (int i = 0; i < PIXELS; i++) begin
            x = (i % SIDE) - (SIDE - 1) / 2.0;
            y = (i / SIDE) - (SIDE - 1) / 2.0;
            pixel_angle[i] = wrap($atan2(y, x) * 180.0 / PI);
            for (int s = 0; s < SAMPLES * SAMPLES; s++)
                sample_angle[i][s] = wrap($atan2(y + ((s / SAMPLES) + 0.5) / SAMPLES - 0.5,
                                                 x + ((s % SAMPLES) + 0.5) / SAMPLES - 0.5) * 180.0 / PI);
            photocurrent[i] = BACKGROUND;
        end
        foreach (on_events[w]) begin
            on_events[w] = 0;
            off_events[w] = 0;
        end
        $display("fan: %0d wedges of shades 1.0 0.8 0.6 0.4 0.2 0.1, %.1f revolutions per second, background %.3g A",
                 WEDGES, REVOLUTIONS_PER_S, BACKGROUND);

        // Wake the array, then let the fan turn
        #1000 bias_en = 1'b1;
        #199_000 hold = 1'b0;
        fork
            forever begin
                shine();
                #(LIGHT_STEP_US * 1.0e3);
            end
            begin
                // Count once every pixel has seen an edge of the turning fan
                #(START_US * 1.0e3 - 200_000 + 1.0e9 / REVOLUTIONS_PER_S / WEDGES);
                counting = 1'b1;
                $display("fan: counting %0d revolutions", REVOLUTIONS);
                #(REVOLUTIONS * 1.0e9 / REVOLUTIONS_PER_S);
                counting = 1'b0;
                total_on = 0;
                total_off = 0;
                for (int w = 0; w < WEDGES; w++) begin
                    $display("fan_wedge%0d_on = %0d", w, on_events[w]);
                    $display("fan_wedge%0d_off = %0d", w, off_events[w]);
                    total_on += on_events[w];
                    total_off += off_events[w];
                end
                $display("fan_on_events = %0d", total_on);
                $display("fan_off_events = %0d", total_off);
                $display("fan_quiet_events = %0d", quiet_events);
                $finish;
            end
        join
    end

endmodule
