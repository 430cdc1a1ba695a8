// Self-checking bench of aer_ack with the behavioural pixel.

`timescale 1ns / 1ps

module aer_ack_tb;

    // 50 MHz clock, gated as in the periphery while nothing is active
    logic oscillator = 1'b0;
    logic gate       = 1'b0;
    logic clock_enable;
    logic clk;

    always #10 oscillator = ~oscillator;

    always @* begin
        if (!oscillator) gate = clock_enable;
    end

    assign clk = oscillator & gate;

    // device and pixel
    logic rst_n;
    logic req_on_n;
    logic req_off_n;
    logic ack_n;
    logic pixel_rst;
    logic event_valid;
    logic event_on;
    logic error;

    logic pixel_on_n;
    logic pixel_off_n;

    // Requests that bypass the pixel model, for a pixel that misbehaves
    logic extra_on  = 1'b0;
    logic extra_off = 1'b0;

    assign req_on_n  = pixel_on_n & ~extra_on;
    assign req_off_n = pixel_off_n & ~extra_off;
    assign clock_enable = !rst_n || pixel_rst || !ack_n || !req_on_n || !req_off_n;

    aer_ack dut (.*);

    pixel_model pixel (
        .ack_n    (ack_n),
        .pixel_rst(pixel_rst),
        .req_on_n (pixel_on_n),
        .req_off_n(pixel_off_n)
    );

    // counts
    `include "bench_check.svh"
    bit reported = 1'b0;

    // monitors, armed after the first reset
    bit armed       = 1'b0;
    bit double_sent = 1'b0;

    int      clock_edges = 0;
    realtime last_clock_edge;
    int      strobes = 0;
    logic    strobe_polarity;
    int      ack_falls = 0;
    realtime ack_fell;
    realtime ack_rose;
    realtime pixel_rst_fell;
    int      unknown_outputs = 0;

    always @(posedge clk) begin
        clock_edges++;
        last_clock_edge = $realtime;
    end

    always @(negedge clk) begin
        if (event_valid === 1'b1) begin
            strobes++;
            strobe_polarity = event_on;
        end
    end

    always @(negedge ack_n) begin
        ack_falls++;
        ack_fell = $realtime;
        if (armed) begin
            check(req_on_n === 1'b0 || req_off_n === 1'b0, "ack_n asserted with no request");
            check(pixel_rst === 1'b0, "ack_n asserted during pixel_rst");
        end
    end

    // A reset forces ack_n high under a held request, which is correct
    always @(posedge ack_n) begin
        ack_rose = $realtime;
        if (armed && rst_n === 1'b1) begin
            check(req_on_n === 1'b1 && req_off_n === 1'b1, "ack_n released while a request is still low");
        end
    end

    always @(posedge event_valid) begin
        if (armed) check(rst_n === 1'b1 && pixel_rst === 1'b0, "event strobe during reset");
    end

    always @(posedge error) begin
        if (armed) check(double_sent, "error raised without two requests");
    end

    always @(negedge pixel_rst) pixel_rst_fell = $realtime;

    // reduction XOR, because Icarus 13 gets $isunknown of a concatenation wrong at times
    always @(ack_n or pixel_rst or event_valid or event_on or error) begin
        if (armed && (^{ack_n, pixel_rst, event_valid, event_on, error}) === 1'bx) unknown_outputs++;
    end

    // waits with a limit, so that a broken handshake fails instead of hanging
    typedef enum {ACK_LOW, ACK_HIGH, REQUESTS_GONE, PIXEL_RST_LOW} wait_event;

    function automatic bit reached(input wait_event what);
        case (what)
            ACK_LOW:       return ack_n === 1'b0;
            ACK_HIGH:      return ack_n === 1'b1;
            REQUESTS_GONE: return req_on_n === 1'b1 && req_off_n === 1'b1;
            default:       return pixel_rst === 1'b0;
        endcase
    endfunction

    task automatic wait_for(input wait_event what, input real limit_ns);
        real waited = 0.0;
        while (!reached(what) && waited < limit_ns) begin
            #0.5;
            waited += 0.5;
        end
    endtask

    // one handshake through the pixel model
    task automatic handshake(input logic on, input logic off, input real hold_ns, input string name);
        int      strobes_before;
        int      falls_before;
        realtime requested;
        realtime released;

        if (on && off) double_sent = 1'b1;
        pixel.send(on, off, hold_ns);
        requested      = $realtime;
        strobes_before = strobes;
        falls_before   = ack_falls;

        wait_for(ACK_LOW, 200.0);
        check(ack_n === 1'b0 && ack_falls > falls_before && ack_fell - requested <= 100.0,
              $sformatf("%s: ack_n asserted within 100 ns of the request", name));

        wait_for(REQUESTS_GONE, hold_ns + 200.0);
        released = $realtime;
        check(ack_n === 1'b0 && ack_falls == falls_before + 1,
              $sformatf("%s: ack_n held low until the request went", name));

        wait_for(ACK_HIGH, 200.0);
        check(ack_n === 1'b1 && ack_rose >= released && ack_rose - released <= 100.0,
              $sformatf("%s: ack_n released within 100 ns after the request went", name));

        if (on && off) begin
            check(strobes == strobes_before, $sformatf("%s: no event strobe for two requests", name));
        end else begin
            check(strobes == strobes_before + 1, $sformatf("%s: exactly one event strobe, got %0d", name, strobes - strobes_before));
            check(strobe_polarity === on, $sformatf("%s: event_on gives the polarity", name));
        end
        check(error === double_sent, $sformatf("%s: error is %b", name, double_sent));
    endtask

    // pixel_rst must fall on the second clock edge after rst_n rises
    task automatic release_reset(input string name);
        int edges_before;

        edges_before = clock_edges;
        rst_n = 1'b1;
        wait_for(PIXEL_RST_LOW, 200.0);
        check(pixel_rst === 1'b0, $sformatf("%s: pixel_rst released", name));
        check(clock_edges - edges_before == 2 && pixel_rst_fell == last_clock_edge,
              $sformatf("%s: pixel_rst released on the second clock edge, after %0d", name, clock_edges - edges_before));
        check(ack_n === 1'b1 && event_valid === 1'b0 && error === 1'b0,
              $sformatf("%s: outputs at their reset values", name));
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        double_sent = 1'b0;
        #0.1;
        check(pixel_rst === 1'b1, "pixel_rst asserted at once with rst_n");
        check(ack_n === 1'b1 && event_valid === 1'b0 && error === 1'b0, "ack_n, event_valid and error cleared at once by rst_n");
    endtask

    // with nothing active the clock must stop and every output hold
    task automatic idle(input real span_ns, input string name);
        int   edges_before;
        logic [4:0] outputs_before;

        #25;
        edges_before   = clock_edges;
        outputs_before = {ack_n, pixel_rst, event_valid, event_on, error};
        #(span_ns);
        check(clock_edges == edges_before, $sformatf("%s: clock stopped while idle", name));
        check({ack_n, pixel_rst, event_valid, event_on, error} === outputs_before && ack_n === 1'b1 && event_valid === 1'b0,
              $sformatf("%s: outputs held with the clock stopped", name));
    endtask

    // run_logic.tcl reads the FAIL lines and this last line
    task automatic report();
        if (!reported) begin
            reported = 1'b1;
            check(unknown_outputs == 0, $sformatf("%0d unknown outputs after the first reset", unknown_outputs));
            $display("RESULT checks %0d failures %0d", checks, failures);
            $finish;
        end
    endtask

    initial begin
        #2_000_000;
        check(1'b0, "bench did not finish within 2 ms");
        report();
    end

    // sequence
    int      strobes_before;
    realtime extra_released;

    initial begin
        // power-up reset
        rst_n = 1'b1;
        #5;
        assert_reset();
        #103;
        release_reset("power-up");
        armed = 1'b1;
        idle(2000.0, "after power-up");

        // both polarities
        handshake(1'b1, 1'b0, 30.0, "first ON");
        handshake(1'b0, 1'b1, 30.0, "first OFF");

        // back to back at Delay2
        handshake(1'b1, 1'b0, 30.0, "train ON 1");
        handshake(1'b0, 1'b1, 30.0, "train OFF 1");
        handshake(1'b1, 1'b0, 50.0, "train ON 2");
        handshake(1'b0, 1'b1, 50.0, "train OFF 2");
        handshake(1'b1, 1'b0, 30.0, "train ON 3");
        handshake(1'b1, 1'b0, 30.0, "train ON 4");
        handshake(1'b0, 1'b1, 30.0, "train OFF 3");
        handshake(1'b0, 1'b1, 30.0, "train OFF 4");

        // shorter Delay2 than the pixel's, and none at all
        pixel.delay2_ns = 100.0;
        handshake(1'b1, 1'b0, 10.0, "short Delay2 ON");
        handshake(1'b0, 1'b1, 10.0, "short Delay2 OFF");
        pixel.delay2_ns = 0.0;
        handshake(1'b0, 1'b1, 5.0, "no Delay2 OFF");
        handshake(1'b1, 1'b0, 5.0, "no Delay2 ON");
        handshake(1'b1, 1'b0, 5.0, "no Delay2 ON again");
        pixel.delay2_ns = 1000.0;

        // clock stopped between events
        idle(10_000.0, "long pause");
        check(event_on === 1'b1, "event_on keeps the last polarity with the clock stopped");
        handshake(1'b0, 1'b1, 30.0, "OFF after the pause");
        idle(5000.0, "second pause");
        handshake(1'b1, 1'b0, 30.0, "ON after the pause");

        // long-held requests
        handshake(1'b0, 1'b1, 5000.0, "OFF held 5 us");
        handshake(1'b1, 1'b0, 20_000.0, "ON held 20 us");

        // reset inside a handshake
        #1500;
        pixel.send(1'b1, 1'b0, 400.0);
        wait_for(ACK_LOW, 200.0);
        check(ack_n === 1'b0, "reset in handshake: acknowledged before the reset");
        #40.3;
        strobes_before = strobes;
        assert_reset();
        check(req_on_n === 1'b1 && req_off_n === 1'b1, "reset in handshake: pixel_rst cleared the request");
        #300;
        check(strobes == strobes_before, "reset in handshake: no event strobe during reset");
        release_reset("reset in handshake");
        idle(2000.0, "after reset in handshake");
        handshake(1'b0, 1'b1, 30.0, "OFF after reset in handshake");
        handshake(1'b1, 1'b0, 30.0, "ON after reset in handshake");

        // reset with the clock stopped, away from the oscillator's edges
        @(posedge oscillator);
        #2;
        begin : stopped_reset
            int edges_before;
            edges_before = clock_edges;
            assert_reset();
            check(clock_edges == edges_before, "stopped clock: pixel_rst asserted before any clock edge");
        end
        #200;
        release_reset("reset with the clock stopped");
        idle(2000.0, "after reset with the clock stopped");

        // request held through a reset by a pixel that ignores pixel_rst
        assert_reset();
        #50;
        extra_on = 1'b1;
        strobes_before = strobes;
        #200;
        release_reset("request held through reset");
        wait_for(ACK_LOW, 200.0);
        check(ack_n === 1'b0 && ack_fell > pixel_rst_fell, "held request acknowledged only after pixel_rst fell");
        #100;
        extra_on = 1'b0;
        extra_released = $realtime;
        wait_for(ACK_HIGH, 200.0);
        check(ack_n === 1'b1 && ack_rose > extra_released, "held request: ack_n released after the request went");
        check(strobes == strobes_before + 1 && strobe_polarity === 1'b1, "held request: one ON strobe after the reset");
        check(error === 1'b0, "held request: no error");
        idle(2000.0, "after the held request");

        // two requests at once
        handshake(1'b1, 1'b1, 30.0, "two requests");
        idle(2000.0, "after two requests");
        check(error === 1'b1, "error held with the clock stopped");
        handshake(1'b1, 1'b0, 30.0, "ON after two requests");
        handshake(1'b1, 1'b1, 200.0, "two requests held 200 ns");
        assert_reset();
        #200;
        release_reset("reset after two requests");
        handshake(1'b0, 1'b1, 30.0, "OFF after the error was cleared");

        // second request inside a handshake
        pixel.send(1'b0, 1'b1, 200.0);
        strobes_before = strobes;
        wait_for(ACK_LOW, 200.0);
        #20;
        double_sent = 1'b1;
        extra_on = 1'b1;
        #300;
        check(ack_n === 1'b0, "late second request: ack_n held while it is low");
        extra_on = 1'b0;
        extra_released = $realtime;
        wait_for(ACK_HIGH, 200.0);
        check(ack_n === 1'b1 && ack_rose > extra_released, "late second request: ack_n released after both went");
        check(strobes == strobes_before + 1 && strobe_polarity === 1'b0, "late second request: one OFF strobe only");
        check(error === 1'b1, "late second request: error raised");
        assert_reset();
        #200;
        release_reset("reset after the late second request");
        handshake(1'b1, 1'b0, 30.0, "last ON");

        #2000;
        report();
    end

endmodule
