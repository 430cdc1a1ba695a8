// Periphery four-phase acknowledge for one Kasdel channel.
// Both active-low requests pass two-flop synchronisers. A request pulls ack_n
// low and strobes the event with its polarity, and ack_n is released once the
// request has gone. Two requests seen together are acknowledged together and
// raise the error flag without an event strobe, so the pixel never hangs. The
// pixel reset follows the periphery's own reset at once, is released on a
// clock edge, and blocks every acknowledge while it is asserted.

module aer_ack (
    input  logic clk,
    input  logic rst_n,
    input  logic req_on_n,
    input  logic req_off_n,
    output logic ack_n,
    output logic pixel_rst,
    output logic event_valid,
    output logic event_on,
    output logic error
);

    // synchronisers
    logic [1:0] sync_on;
    logic [1:0] sync_off;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_on  <= 2'b00;
            sync_off <= 2'b00;
        end else begin
            sync_on  <= {sync_on[0], ~req_on_n};
            sync_off <= {sync_off[0], ~req_off_n};
        end
    end

    logic request_on;
    logic request_off;
    assign request_on  = sync_on[1];
    assign request_off = sync_off[1];

    // pixel reset, asserted at once and released on the second clock edge
    logic [1:0] reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b11;
        end else begin
            reset_sync <= {reset_sync[0], 1'b0};
        end
    end

    assign pixel_rst = reset_sync[1];

    // handshake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_n       <= 1'b1;
            event_valid <= 1'b0;
            event_on    <= 1'b0;
            error       <= 1'b0;
        end else begin
            event_valid <= 1'b0;

            if (request_on && request_off) begin
                error <= 1'b1;
            end

            if (ack_n) begin
                if (!pixel_rst && (request_on || request_off)) begin
                    ack_n       <= 1'b0;
                    event_valid <= request_on ^ request_off;
                    event_on    <= request_on && !request_off;
                end
            end else if (!request_on && !request_off) begin
                ack_n <= 1'b1;
            end
        end
    end

endmodule
