// Model on the threshold ramps

`timescale 1ns / 1ps

module threshold_tb;

    parameter real BACKGROUND = 2.0e-9;
    parameter real RATE_PER_MS = 0.5;
    localparam real SPAN = 0.3;
    localparam real UP_US = 300.0;
    localparam real DOWN_US = 1300.0;
    localparam int  RAMP_STEPS = int'(SPAN / RATE_PER_MS * 1000.0);

    real  photocurrent = BACKGROUND;
    logic bias_en = 1'b1;
    logic hold = 1'b1;
    logic ack = 1'b0;
    wire  req_on, req_off;
    real  on_threshold = -1.0;
    real  off_threshold = -1.0;

    pixel_model pixel (.*);

    // Receiver acknowledges after 1 us
    always @(req_on or req_off) ack <= #1000 (req_on || req_off);

    always @(posedge req_on)
        if (on_threshold < 0.0 && $realtime >= UP_US * 1e3)
            on_threshold = ($realtime / 1e3 - UP_US) * 1e-3 * RATE_PER_MS;
    always @(posedge req_off)
        if (off_threshold < 0.0 && $realtime >= DOWN_US * 1e3)
            off_threshold = ($realtime / 1e3 - DOWN_US) * 1e-3 * RATE_PER_MS;

    // Light and hold as in the transistor bench
    initial begin
        fork
            begin
                #150_000 hold = 1'b0;
                #850_000 hold = 1'b1;
                #100_000 hold = 1'b0;
            end
            begin
                #(UP_US * 1e3);
                repeat (RAMP_STEPS) #1000 photocurrent *= $exp(SPAN / RAMP_STEPS);
                #(DOWN_US * 1e3 - UP_US * 1e3 - RAMP_STEPS * 1000.0);
                repeat (RAMP_STEPS) #1000 photocurrent *= $exp(-SPAN / RAMP_STEPS);
            end
        join
        #100_000;
        $display("model_on = %.6g", on_threshold);
        $display("model_off = %.6g", off_threshold);
        $display("model_threshold_on = %.6g", pixel.THRESHOLD_ON);
        $display("model_threshold_off = %.6g", pixel.THRESHOLD_OFF);
        $display("model_ba_rate_hz = %.6g", pixel.BA_RATE_HZ);
        $finish;
    end

endmodule
