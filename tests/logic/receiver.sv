// Four-phase receiver

`timescale 1ns / 1ps

module receiver (
    input  logic req_on,
    input  logic req_off,
    input  real  delay_ns,
    output logic ack
);

    initial ack = 1'b0;

    // Acknowledge after the delay, release the same delay after the request falls
    // A request withdrawn before the delay runs out is never acknowledged.
    always begin
        wait (req_on === 1'b1 || req_off === 1'b1);
        #(delay_ns);
        if (req_on === 1'b1 || req_off === 1'b1) begin
            ack = 1'b1;
            wait (req_on === 1'b0 && req_off === 1'b0);
            #(delay_ns);
            ack = 1'b0;
        end
    end

endmodule
