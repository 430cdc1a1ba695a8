// Reset test of aer_ack, which fails on any unknown output once rst_n is low.

`timescale 1ns / 1ps

module aer_ack_reset_tb;

    logic clk;
    logic rst_n;
    logic req_on_n;
    logic req_off_n;
    logic ack_n;
    logic pixel_rst;
    logic event_valid;
    logic event_on;
    logic error;

    aer_ack dut (.*);

    // counts
    `include "bench_check.svh"

    function automatic bit at_reset_values();
        return ack_n === 1'b1 && pixel_rst === 1'b1 && event_valid === 1'b0 && event_on === 1'b0 && error === 1'b0;
    endfunction

    // Icarus 13 gets $isunknown of a concatenation wrong at times, so an
    // unknown or floating bit is found by reduction XOR instead
    function automatic bit unknown(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic string outputs();
        return $sformatf("ack_n %b pixel_rst %b event_valid %b event_on %b error %b",
                         ack_n, pixel_rst, event_valid, event_on, error);
    endfunction

    // Outputs are sampled on every change and every 0.5 ns of a phase, and
    // each phase counts as one check.
    bit      in_reset = 1'b0;
    bit      running  = 1'b0;
    int      bad_samples = 0;
    string   first_bad;

    task automatic sample();
        bit good;
        good = in_reset ? at_reset_values() : !unknown({ack_n, pixel_rst, event_valid, event_on, error});
        if (!good) begin
            if (bad_samples == 0) first_bad = $sformatf("at %0.1f ns %s", $realtime, outputs());
            bad_samples++;
        end
    endtask

    always @(ack_n or pixel_rst or event_valid or event_on or error) begin
        if (in_reset || running) sample();
    end

    always #0.5 begin
        if (in_reset || running) sample();
    end

    task automatic phase(input string name);
        check(bad_samples == 0, $sformatf("%s: %0d bad samples, first %s", name, bad_samples, first_bad));
        bad_samples = 0;
    endtask

    function automatic logic level(input int choice);
        case (choice & 3)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    integer seed = 17;

    // every input but rst_n at random among 0, 1, X and Z
    task automatic scramble(input real span_ns);
        real spent = 0.0;
        int  step;
        while (spent < span_ns) begin
            clk       = level($random(seed));
            req_on_n  = level($random(seed));
            req_off_n = level($random(seed));
            step      = 1 + ($unsigned($random(seed)) % 7);
            #(step);
            spent += step;
        end
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
    endtask

    task automatic release_and_run(input string name);
        in_reset  = 1'b0;
        clk       = 1'b0;
        rst_n     = 1'b1;
        req_on_n  = 1'b1;
        req_off_n = 1'b1;
        running   = 1'b1;
        #7;
        clock_cycles(1);
        check(pixel_rst === 1'b1, $sformatf("%s: pixel_rst held over the first clock edge", name));
        clock_cycles(1);
        check(pixel_rst === 1'b0, $sformatf("%s: pixel_rst released on the second clock edge", name));
        clock_cycles(20);
        check(ack_n === 1'b1 && event_valid === 1'b0 && error === 1'b0,
              $sformatf("%s: idle after release, %s", name, outputs()));
        phase($sformatf("%s: outputs known after release", name));
        running = 1'b0;
    endtask

    initial begin
        // power-up with every input unknown
        #10;
        rst_n = 1'b0;
        #0.1;
        check(ack_n === 1'b1, $sformatf("power-up reset: ack_n is %b", ack_n));
        check(pixel_rst === 1'b1, $sformatf("power-up reset: pixel_rst is %b", pixel_rst));
        check(event_valid === 1'b0, $sformatf("power-up reset: event_valid is %b", event_valid));
        check(event_on === 1'b0, $sformatf("power-up reset: event_on is %b", event_on));
        check(error === 1'b0, $sformatf("power-up reset: error is %b", error));
        in_reset = 1'b1;

        #100;
        phase("reset with the clock and the requests unknown");

        clk = 1'b0;
        clock_cycles(10);
        phase("reset with the clock running and the requests unknown");

        req_on_n  = 1'bz;
        req_off_n = 1'bz;
        clock_cycles(10);
        phase("reset with the requests floating");

        req_on_n  = 1'b0;
        req_off_n = 1'b0;
        clock_cycles(10);
        phase("reset with both requests low");

        scramble(2000.0);
        phase("reset with every input toggling at random");
        release_and_run("first release");

        // Unknown requests after release leave the synchronisers unknown,
        // which a reset with the clock stopped must clear at once
        req_on_n  = 1'bx;
        req_off_n = 1'bx;
        clock_cycles(5);
        check(unknown({dut.sync_on, dut.sync_off}), "unknown requests reach the synchronisers");
        rst_n = 1'b0;
        #0.1;
        check(at_reset_values() && !unknown({dut.sync_on, dut.sync_off, dut.reset_sync}),
              $sformatf("reset clears an unknown state without a clock, %s", outputs()));
        in_reset = 1'b1;
        scramble(1000.0);
        phase("second reset with every input toggling at random");
        release_and_run("second release");

        // a 2 ns reset with the clock stopped keeps pixel_rst until clocked
        rst_n = 1'b0;
        #2 rst_n = 1'b1;
        #50;
        check(pixel_rst === 1'b1 && ack_n === 1'b1 && event_valid === 1'b0 && error === 1'b0,
              $sformatf("short reset: pixel_rst held with the clock stopped, %s", outputs()));
        running = 1'b1;
        clock_cycles(2);
        check(pixel_rst === 1'b0, "short reset: pixel_rst released on the second clock edge");
        clock_cycles(5);
        phase("short reset: outputs known after release");
        running = 1'b0;

        $display("RESULT checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
