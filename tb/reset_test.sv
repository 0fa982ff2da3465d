// Reset test of the wake-up sequencer

`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       running = 1'b1;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [3:0] req_on_raw = '0;
    logic [3:0] req_off_raw = '0;
    wire        bias_en, hold, armed;
    wire  [3:0] req_on, req_off;

    int unknowns = 0;
    int passed = 0;
    int failed = 0;
    int wrong = 0;

    wake_sequencer dut (.*);

    // Stop the clock at the end, so the run closes on the summary line
    initial while (running) #500 clk = ~clk;

    // Count unknown output bits and check the power-down state
    task automatic check(input string label, input bit power_down = 1'b1);
        logic [10:0] outputs;
        int          count;
        outputs = {bias_en, hold, armed, req_on, req_off};
        count = 0;
        foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
        unknowns += count;
        if (count == 0 && (!power_down || outputs == 11'b01000000000)) begin
            passed++;
        end else begin
            failed++;
            if (count == 0) wrong++;
            $display("  FAIL %s: bias_en=%b hold=%b armed=%b req_on=%b req_off=%b",
                     label, bias_en, hold, armed, req_on, req_off);
        end
    endtask

    // Reset with one set of inputs
    task automatic run_case(input string name, input int lead_ns, input logic enable_value,
                            input logic [3:0] on_value, input logic [3:0] off_value);
        $display("case %s", name);
        enable = enable_value;
        req_on_raw = on_value;
        req_off_raw = off_value;

        #(lead_ns) rst_n = 1'b0;
        #10 check({name, ", reset asserted"});
        repeat (3) @(posedge clk);
        #10 check({name, ", reset held"});

        // Release between clock edges, as the pin is asynchronous
        @(negedge clk) #200 rst_n = 1'b1;
        #10 check({name, ", reset released"});
        @(posedge clk) #10 check({name, ", first edge"});
        @(posedge clk) #10 check({name, ", second edge"});

        // Follow an unknown enable through both synchroniser stages into the outputs
        // A known enable that is high wakes the sequencer here, so only unknowns count.
        for (int edge_count = 3; edge_count <= 8; edge_count++)
            @(posedge clk) #10 check($sformatf("%s, edge %0d", name, edge_count), 1'b0);
    endtask

    initial begin
        // Assert the first reset before any clock edge, where every flip-flop is still x
        run_case("inputs unknown", 1, 1'bx, 4'bxxxx, 4'bxxxx);
        run_case("inputs low", 1234, 1'b0, 4'b0000, 4'b0000);
        run_case("inputs high", 1234, 1'b1, 4'b1111, 4'b1111);
        run_case("inputs mixed", 1234, 1'b1, 4'b1010, 4'b0101);
        run_case("enable low, requests high", 1234, 1'b0, 4'b1111, 4'b1111);
        run_case("enable unknown, requests low", 1234, 1'bx, 4'b0000, 4'b0000);
        run_case("enable low, requests unknown", 1234, 1'b0, 4'bxxxx, 4'bxxxx);
        run_case("enable high, requests unknown", 1234, 1'b1, 4'bx1x0, 4'b0xx1);

        // Fail the run only on a known wrong value, as the unknowns are the printed figure
        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (wrong != 0) $fatal(1, "reset test failed");
        running = 1'b0;
    end

endmodule
