// Wake-up sequencer bench

`timescale 1ns / 1ps

module sequencer_bench;

    // Wake-up budget, ns
    localparam real PERIOD             = 1000.0;
    localparam real SYNCHRONISER       = 2000.0;
    localparam real SETTLE             = 180.0e3;
    localparam real LONGEST_REFRACTORY = 20.0e3;
    localparam real RELEASE_WAIT       = 1.5 * LONGEST_REFRACTORY;
    localparam real ARMING             = 300.0e3;

    // Photocurrents and light steps
    localparam real DIM          = 20.0e-12;
    localparam real BRIGHT       = 200.0e-12;
    localparam real SETTLED_LN   = 0.02;
    localparam real STEP_RATIO   = 1.32;
    localparam real PROVOKE_LN   = 2.0;
    localparam real STEP_DELAY   = 1000.0;
    localparam real EVENT_WINDOW = 1.0e6;

    // Bench timing, ns
    localparam real ENABLE_PHASE   = 300.0;
    localparam real ACK_DELAY      = 1000.0;
    localparam real LATE_ACK_DELAY = 200.0e3;
    localparam real WAKE_TIMEOUT   = 400.0e3;
    localparam real POWER_DOWN     = 10.0 * PERIOD;
    localparam real GAP            = 50.0e3;
    localparam real POLL           = 100.0;
    localparam real NEVER          = -1.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    wire        bias_en, hold, armed;
    wire  [3:0] raw_on, raw_off, req_on, req_off, ack;
    real        photocurrent [4];
    real        ack_delay = ACK_DELAY;

    int    failures = 0;
    string case_name = "start";

    wake_sequencer dut (
        .clk,
        .rst_n,
        .enable,
        .req_on_raw (raw_on),
        .req_off_raw(raw_off),
        .bias_en,
        .hold,
        .armed,
        .req_on,
        .req_off
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Edge times and counts since the last mark
    realtime bias_rise, bias_fall, hold_rise, hold_fall, armed_rise, armed_fall;
    int      hold_falls, armed_rises;
    int      raw_total, on_total, off_total, ack_total;
    int      raw_events [4];
    int      on_events [4];
    int      off_events [4];
    int      acks [4];
    realtime request_fall [4];
    real     settle_error_ln [4];

    always @(posedge bias_en) bias_rise = $realtime;
    always @(negedge bias_en) bias_fall = $realtime;
    always @(posedge hold) hold_rise = $realtime;
    always @(negedge hold) begin
        hold_fall = $realtime;
        hold_falls++;
    end
    always @(posedge armed) begin
        armed_rise = $realtime;
        armed_rises++;
    end
    always @(negedge armed) armed_fall = $realtime;

    // Record a failed check
    function automatic void fail(input string message);
        failures++;
        $display("  FAIL %s: %s (at %0.1f us)", case_name, message, $realtime / 1.0e3);
    endfunction

    function automatic void check(input bit ok, input string message);
        if (!ok) fail(message);
    endfunction

    function automatic bit seen(input realtime time_ns, input string message);
        if (time_ns < 0.0) fail(message);
        return time_ns >= 0.0;
    endfunction

    function automatic real microseconds(input realtime time_ns);
        return time_ns / 1.0e3;
    endfunction

    function automatic string moment(input realtime time_ns);
        if (time_ns < 0.0) return "never";
        return $sformatf("%0.1f us", time_ns / 1.0e3);
    endfunction

    for (genvar i = 0; i < 4; i++) begin : tile
        pixel_model pixel (
            .photocurrent(photocurrent[i]),
            .bias_en,
            .hold,
            .ack         (ack[i]),
            .req_on      (raw_on[i]),
            .req_off     (raw_off[i])
        );

        receiver receiver (
            .req_on  (req_on[i]),
            .req_off (req_off[i]),
            .delay_ns(ack_delay),
            .ack     (ack[i])
        );

        // Count the requests and acknowledges
        always @(posedge raw_on[i] or posedge raw_off[i]) begin
            raw_events[i]++;
            raw_total++;
        end
        always @(posedge req_on[i]) begin
            on_events[i]++;
            on_total++;
        end
        always @(posedge req_off[i]) begin
            off_events[i]++;
            off_total++;
        end
        always @(posedge ack[i]) begin
            acks[i]++;
            ack_total++;
        end
        always @(negedge req_on[i] or negedge req_off[i]) request_fall[i] = $realtime;

        // Measure the photoreceptor against its final output as the reset opens
        always @(negedge hold) begin
            real error;
            error = pixel.log_level - pixel.settled_level(photocurrent[i] + pixel.DARK_CURRENT);
            settle_error_ln[i] = (error < 0.0 ? -error : error) / pixel.SLOPE_V;
        end

        // Check the clamp and the handshake at every request edge
        always @(req_on[i] or req_off[i])
            if (armed !== 1'b1 && (req_on[i] === 1'b1 || req_off[i] === 1'b1))
                fail($sformatf("pixel %0d request passed while not armed", i));

        always @(negedge req_on[i] or negedge req_off[i])
            if (armed === 1'b1 && ack[i] !== 1'b1)
                fail($sformatf("pixel %0d request fell before its acknowledge", i));
    end

    // Clear the edge times and counts
    task automatic mark();
        bias_rise = NEVER;
        bias_fall = NEVER;
        hold_rise = NEVER;
        hold_fall = NEVER;
        armed_rise = NEVER;
        armed_fall = NEVER;
        hold_falls = 0;
        armed_rises = 0;
        raw_total = 0;
        on_total = 0;
        off_total = 0;
        ack_total = 0;
        foreach (raw_events[i]) begin
            raw_events[i] = 0;
            on_events[i] = 0;
            off_events[i] = 0;
            acks[i] = 0;
            request_fall[i] = NEVER;
            settle_error_ln[i] = NEVER;
        end
    endtask

    task automatic set_light(input real current);
        foreach (photocurrent[i]) photocurrent[i] = current;
    endtask

    task automatic step_light(input real ratio);
        foreach (photocurrent[i]) photocurrent[i] *= ratio;
    endtask

    // Drive enable between clock edges, as the pin is asynchronous
    task automatic drive_enable(input logic value, output realtime change, output realtime first_edge);
        @(posedge clk) #(ENABLE_PHASE) enable = value;
        change = $realtime;
        @(posedge clk) first_edge = $realtime;
    endtask

    // Check that armed falls first, then hold rises, then bias_en falls
    task automatic check_order();
        check(armed_fall >= 0.0 && hold_rise > armed_fall && bias_fall > hold_rise,
              $sformatf("armed fell at %s, hold rose at %s, bias_en fell at %s",
                        moment(armed_fall), moment(hold_rise), moment(bias_fall)));
    endtask

    task automatic check_power_down_state();
        check(bias_en === 1'b0 && hold === 1'b1 && armed === 1'b0,
              $sformatf("not in power-down: bias_en=%b hold=%b armed=%b", bias_en, hold, armed));
        check(req_on === 4'b0000 && req_off === 4'b0000,
              $sformatf("requests not clamped in power-down: req_on=%b req_off=%b", req_on, req_off));
    endtask

    // Wake the tile and check every step of the wake-up
    task automatic wake_up(input real current, input bit forced = 1'b0);
        realtime enable_time, first_edge, deadline;
        real     worst_ln;

        set_light(current);
        mark();
        drive_enable(1'b1, enable_time, first_edge);

        // Wait for armed
        deadline = $realtime + WAKE_TIMEOUT;
        while (armed !== 1'b1 && $realtime < deadline) #(POLL);
        check(armed === 1'b1, "armed did not rise");

        // Check the synchroniser and the settle
        // The synchroniser budget is counted from the first clock edge that samples enable,
        // because the part of a period before that edge depends only on when enable arrives.
        if (seen(bias_rise, "bias_en did not rise"))
            check(bias_rise - first_edge <= SYNCHRONISER,
                  $sformatf("bias_en rose %0.1f us after the first clock edge that saw enable",
                            microseconds(bias_rise - first_edge)));
        check(hold_falls == 1, $sformatf("hold fell %0d times", hold_falls));
        if (bias_rise >= 0.0 && hold_falls > 0)
            check(hold_fall - bias_rise >= SETTLE,
                  $sformatf("hold fell %0.1f us after bias_en rose", microseconds(hold_fall - bias_rise)));
        worst_ln = 0.0;
        if (hold_falls > 0) foreach (settle_error_ln[i]) begin
            check(settle_error_ln[i] <= SETTLED_LN,
                  $sformatf("pixel %0d photoreceptor %0.4f ln from its final output when hold fell",
                            i, settle_error_ln[i]));
            if (settle_error_ln[i] > worst_ln) worst_ln = settle_error_ln[i];
        end

        // Check the release wait and the arming time
        if (armed_rise >= 0.0 && hold_falls > 0)
            check(armed_rise - hold_fall >= RELEASE_WAIT,
                  $sformatf("armed rose %0.1f us after hold fell", microseconds(armed_rise - hold_fall)));
        if (armed_rise >= 0.0 && current >= BRIGHT)
            check(armed_rise - enable_time <= ARMING,
                  $sformatf("armed rose %0.1f us after enable", microseconds(armed_rise - enable_time)));

        // Check that no pixel fired before arming
        if (!forced)
            check(raw_total == 0,
                  $sformatf("%0d raw requests before armed", raw_total));
        check(on_total + off_total == 0,
              $sformatf("%0d requests passed before armed", on_total + off_total));

        $display("  armed %0.1f us after enable and %0.1f us after hold fell, settle error at most %0.4f ln",
                 microseconds(armed_rise - enable_time), microseconds(armed_rise - hold_fall), worst_ln);
    endtask

    // Step the light up after arming and check one ON request a pixel
    task automatic step_events();
        #(armed_rise + STEP_DELAY - $realtime);
        mark();
        step_light(STEP_RATIO);
        #(EVENT_WINDOW);
        foreach (on_events[i]) begin
            check(on_events[i] == 1 && off_events[i] == 0,
                  $sformatf("pixel %0d sent %0d ON and %0d OFF requests", i, on_events[i], off_events[i]));
            check(acks[i] == on_events[i] + off_events[i],
                  $sformatf("pixel %0d got %0d acknowledges", i, acks[i]));
            check(req_on[i] === 1'b0 && req_off[i] === 1'b0 && ack[i] === 1'b0,
                  $sformatf("pixel %0d handshake left open", i));
        end
        $display("  step of %0.2f: %0d ON and %0d OFF requests, %0d acknowledged",
                 STEP_RATIO, on_total, off_total, ack_total);
    endtask

    // Power down from armed and check the order
    task automatic power_down();
        realtime change, first_edge;

        mark();
        drive_enable(1'b0, change, first_edge);
        #(POWER_DOWN);
        if (seen(armed_fall, "armed did not fall"))
            check(armed_fall - first_edge <= SYNCHRONISER,
                  $sformatf("armed fell %0.1f us after the first clock edge that saw enable low",
                            microseconds(armed_fall - first_edge)));
        check_order();
        check_power_down_state();
        #(GAP);
    endtask

    // Wake, step and power down with no fault
    task automatic normal_cycle(input real current);
        wake_up(current);
        step_events();
        power_down();
    endtask

    // Wait for hold to fall, as a case that leaves before arming cannot use wake_up
    task automatic wait_hold_fall();
        realtime deadline;
        deadline = $realtime + WAKE_TIMEOUT;
        while (hold !== 1'b0 && $realtime < deadline) #(POLL);
        check(hold === 1'b0, "hold did not fall");
    endtask

    initial begin
        realtime change, first_edge, deadline;

        // Reset
        case_name = "reset";
        $display("case %s", case_name);
        set_light(BRIGHT);
        #10 rst_n = 1'b0;
        #10 check_power_down_state();
        repeat (3) @(posedge clk);
        #(PERIOD / 4.0) check_power_down_state();
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD / 4.0) check_power_down_state();

        // Wake at 20 pA and at 200 pA
        case_name = "wake-up at 20 pA";
        $display("case %s", case_name);
        normal_cycle(DIM);

        case_name = "wake-up at 200 pA";
        $display("case %s", case_name);
        normal_cycle(BRIGHT);

        // Force raw requests in power-down, settle, release and disarm
        case_name = "requests forced while not armed";
        $display("case %s", case_name);
        force raw_on = 4'b1111;
        force raw_off = 4'b1111;
        #(GAP);
        check(req_on === 4'b0000 && req_off === 4'b0000, "forced requests passed in power-down");
        release raw_on;
        release raw_off;
        fork
            wake_up(BRIGHT, 1'b1);
            begin
                wait (bias_en === 1'b1);
                #(GAP) force raw_on = 4'b1111;
                force raw_off = 4'b1111;
                #(GAP) release raw_on;
                release raw_off;
                wait (hold === 1'b0);
                #(RELEASE_WAIT / 6.0) force raw_on = 4'b1111;
                force raw_off = 4'b1111;
                #(RELEASE_WAIT / 3.0) release raw_on;
                release raw_off;
            end
        join
        mark();
        drive_enable(1'b0, change, first_edge);
        wait (armed === 1'b0);
        force raw_on = 4'b1111;
        force raw_off = 4'b1111;
        #(POWER_DOWN);
        check_order();
        check_power_down_state();
        release raw_on;
        release raw_off;
        $display("  forced requests held off in power-down, settle, release wait and disarm");
        #(GAP);

        // Step the light in the release wait and drop enable before arming
        case_name = "request provoked while not armed";
        $display("case %s", case_name);
        set_light(BRIGHT);
        mark();
        drive_enable(1'b1, change, first_edge);
        wait_hold_fall();
        // A large step once the reset has opened, so the request rises before armed
        #(tile[0].pixel.REFRACTORY_US * 1.0e3 + STEP_DELAY) step_light($exp(PROVOKE_LN));
        wait (raw_on === 4'b1111 || armed === 1'b1);
        check(armed === 1'b0 && raw_on === 4'b1111,
              $sformatf("no raw ON request to clamp: armed=%b raw_on=%b", armed, raw_on));
        drive_enable(1'b0, change, first_edge);
        #(POWER_DOWN);
        check(armed_rises == 0, "armed rose");
        check(on_total + off_total == 0,
              $sformatf("%0d requests passed", on_total + off_total));
        check(raw_on === 4'b0000 && raw_off === 4'b0000, "raw requests not cleared in power-down");
        check_power_down_state();
        $display("  %0d raw requests raised in the release wait, %0d passed", raw_total, on_total + off_total);
        #(GAP);

        // Drop enable in the settle, then wake normally
        case_name = "enable dropped in settle";
        $display("case %s", case_name);
        set_light(BRIGHT);
        mark();
        drive_enable(1'b1, change, first_edge);
        #(SETTLE / 4.0) check(bias_en === 1'b1 && hold === 1'b1, "not in the settle");
        drive_enable(1'b0, change, first_edge);
        #(POWER_DOWN);
        if (seen(bias_fall, "bias_en did not fall"))
            check(bias_fall - first_edge <= SYNCHRONISER,
                  $sformatf("bias_en fell %0.1f us after the first clock edge that saw enable low",
                            microseconds(bias_fall - first_edge)));
        check(hold_falls == 0 && armed_rises == 0,
              $sformatf("hold fell %0d times and armed rose %0d times", hold_falls, armed_rises));
        check_power_down_state();
        $display("  back in power-down %0.1f us after the first clock edge that saw enable low",
                 microseconds(bias_fall - first_edge));
        #(GAP);
        normal_cycle(BRIGHT);

        // Drop enable in the release wait, then wake normally
        case_name = "enable dropped in release";
        $display("case %s", case_name);
        set_light(BRIGHT);
        mark();
        drive_enable(1'b1, change, first_edge);
        wait_hold_fall();
        #(RELEASE_WAIT / 3.0) check(armed === 1'b0, "armed before the release wait ended");
        drive_enable(1'b0, change, first_edge);
        #(POWER_DOWN);
        if (seen(hold_rise, "hold did not rise"))
            check(hold_rise - first_edge <= SYNCHRONISER,
                  $sformatf("hold rose %0.1f us after the first clock edge that saw enable low",
                            microseconds(hold_rise - first_edge)));
        check(hold_rise >= 0.0 && bias_fall > hold_rise,
              $sformatf("hold rose at %s, bias_en fell at %s", moment(hold_rise), moment(bias_fall)));
        check(armed_rises == 0, "armed rose");
        check_power_down_state();
        $display("  back in power-down %0.1f us after the first clock edge that saw enable low",
                 microseconds(bias_fall - first_edge));
        #(GAP);
        normal_cycle(BRIGHT);

        // Power down with a request waiting for a late acknowledge
        case_name = "power-down with a request up";
        $display("case %s", case_name);
        wake_up(BRIGHT);
        ack_delay = LATE_ACK_DELAY;
        #(armed_rise + STEP_DELAY - $realtime) step_light(STEP_RATIO);
        deadline = $realtime + EVENT_WINDOW;
        while (req_on !== 4'b1111 && $realtime < deadline) #(POLL);
        $display("  requests up %0.1f us after the step", microseconds($realtime - armed_rise - STEP_DELAY));
        check(req_on === 4'b1111 && ack === 4'b0000,
              $sformatf("no request waiting: req_on=%b ack=%b", req_on, ack));
        power_down();
        foreach (request_fall[i])
            check(armed_fall >= 0.0 && request_fall[i] == armed_fall,
                  $sformatf("pixel %0d request fell at %s, armed at %s",
                            i, moment(request_fall[i]), moment(armed_fall)));
        $display("  requests taken down with armed, hold rose %0.1f us and bias_en fell %0.1f us after it",
                 microseconds(hold_rise - armed_fall), microseconds(bias_fall - armed_fall));
        #(LATE_ACK_DELAY);
        check(ack === 4'b0000, $sformatf("acknowledges left up: %b", ack));
        ack_delay = ACK_DELAY;
        normal_cycle(BRIGHT);

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(50.0e6);
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
