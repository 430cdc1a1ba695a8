// Behavioural pixel side of the four-phase handshake, for the benches.

`timescale 1ns / 1ps

module pixel_model (
    input  logic ack_n,
    input  logic pixel_rst,
    output logic req_on_n,
    output logic req_off_n
);

    real delay2_ns  = 1000.0;
    real release_ns = 30.0;

    logic busy         = 1'b0;
    logic acknowledged = 1'b0;
    int   generation   = 0;

    initial begin
        req_on_n  = 1'b1;
        req_off_n = 1'b1;
    end

    // The request is sent once the pixel is idle, and hold_ns runs from
    // ack_n falling to its release
    task automatic send(input logic on, input logic off, input real hold_ns);
        wait (!pixel_rst && !busy && ack_n === 1'b1 && req_on_n && req_off_n);
        generation++;
        release_ns   = hold_ns;
        acknowledged = 1'b0;
        if (on) req_on_n = 1'b0;
        if (off) req_off_n = 1'b0;
    endtask

    // A release or the end of Delay2 that is still pending from an earlier
    // handshake must not touch a newer one, so each carries its generation.
    task automatic release_later(input int mine, input real wait_ns);
        #(wait_ns);
        if (mine == generation) begin
            req_on_n  = 1'b1;
            req_off_n = 1'b1;
        end
    endtask

    task automatic busy_for(input int mine, input real wait_ns);
        #(wait_ns);
        if (mine == generation) busy = 1'b0;
    endtask

    // request released after the acknowledge
    always @(negedge ack_n) begin
        if (!pixel_rst && !(req_on_n && req_off_n) && !acknowledged) begin
            acknowledged = 1'b1;
            fork
                release_later(generation, release_ns);
            join_none
        end
    end

    // Delay2 after the acknowledge goes
    always @(posedge ack_n) begin
        if (acknowledged) begin
            acknowledged = 1'b0;
            busy         = 1'b1;
            fork
                busy_for(generation, delay2_ns);
            join_none
        end
    end

    // reset
    always @(posedge pixel_rst) begin
        generation++;
        req_on_n     = 1'b1;
        req_off_n    = 1'b1;
        busy         = 1'b0;
        acknowledged = 1'b0;
    end

endmodule
