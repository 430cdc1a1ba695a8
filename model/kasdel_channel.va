// Behavioural view of the Kasdel pixel channel, from photocurrent to requests.
// Every state is a continuous node (no event functions, which OpenVAF
// compiles and then runs wrongly), so comparators, latches and delays are
// smooth first-order stages. Each state node carries 1e-9 dx/dt as its
// current, which puts the solver's charge tolerance near 10 uV of state.

`include "disciplines.vams"
`include "constants.vams"

module kasdel_channel_model(vdd, vss, iph, gain, rst, ack_n, req_on_n, req_off_n, vdm);
    inout vdd, vss, iph, gain, rst, ack_n, req_on_n, req_off_n, vdm;
    electrical vdd, vss, iph, gain, rst, ack_n, req_on_n, req_off_n, vdm;

    // front end
    electrical vpr, pga_memory, vpga;
    // modulator, vdm - vref, and the charge on Crst in volts of vdm
    electrical vout, crst;
    // comparator output stages, Delay1 timers and request latches
    electrical cmp_on, cmp_off, timer_on, timer_off, latch_on, latch_off;
    // phi_s latch, Delay2 timer and the two reset stretches
    electrical dump, timer_dump, stretch_pga, stretch_dm;

    // photoreceptor: volts per e-fold and its lag, both at i_fit
    parameter real i_fit = 100e-12 from (0:inf);
    parameter real a_pr = 0.04;
    parameter real tau_pr = 1e-4 from (0:inf);
    // follower
    parameter real a_sf = 0.97;
    // CC-PGA, signed gains of both ranges, high-pass and output corner (Hz)
    parameter real a_pga_high = -64;
    parameter real a_pga_wide = -8;
    parameter real f_hp_pga = 0 from [0:inf);
    parameter real f_lp_pga = 1e4 from (0:inf);
    // delta modulator
    parameter real a_dm = -16;
    parameter real f_hp_dm = 0 from [0:inf);
    // vdm step per dump as the loop sees it, and the dump's time constant
    parameter real delta_on = 0.319 from (0:inf);
    parameter real delta_off = 0.317 from (0:inf);
    parameter real tau_dump = 0.2e-6 from (0:inf);
    // comparators: vdm - vrefh where ON rises, vdm - vrefl where OFF rises,
    // hysteresis, delay at the overdrive given, and release after a dump
    parameter real vtheta = 0.326 from (0:inf);
    parameter real trip_on = 0;
    parameter real trip_off = 0;
    parameter real hyst_on = 0 from [0:inf);
    parameter real hyst_off = 0 from [0:inf);
    parameter real cmp_overdrive = 10e-3 from (0:inf);
    parameter real cmp_delay = 0.8e-6 from (0:inf);
    parameter real cmp_release = 0.28e-6 from (0:inf);
    // handshake
    parameter real delay1 = 0.5e-6 from (0:inf);
    parameter real delay2 = 1e-6 from (0:inf);
    parameter real stretch_pga_time = 40e-6 from (0:inf);
    parameter real stretch_dm_time = 70e-6 from (0:inf);
    // edge time of the model's own logic and output resistance of its pins
    parameter real t_edge = 10e-9 from (0:inf);
    parameter real r_out = 2e3 from (0:inf);

    real scale, supply, half, i_light, a_pga, high, target, hp_pga, hp_dm, stage;
    real reset_pga, reset_dm, hold, ack, on_level, off_level, dump_level, end_dump;
    real phi_h, phi_l, set_on, set_off, drive, slope, rise, fall, overdrive_on, overdrive_off;
    real rate_fast, rate_cmp, lin_cmp;

    // 0 to 1 as x passes 0, over about 2 width
    analog function real level;
        input x, width;
        real x, width;
        level = 0.5 * (1 + tanh(x / width));
    endfunction

    // positive part of x, smoothed over width
    analog function real positive;
        input x, width;
        real x, width;
        positive = 0.5 * (x + sqrt(x * x + width * width));
    endfunction

    analog begin
        scale = 1e-9;
        supply = V(vdd, vss);
        half = supply / 2;
        rate_fast = scale / t_edge;

        // Comparator stage: a bounded slew toward either rail whose speed is
        // tanh(overdrive / lin_cmp). Full speed gives the release time, and the
        // delay at cmp_overdrive fixes lin_cmp.
        rate_cmp = scale * ln(2) / cmp_release;
        lin_cmp = cmp_overdrive / atanh(min(cmp_release / cmp_delay, 0.999));

        // Resets, stretched as the handshake cell does. Logic pins switch over
        // a fixed 0.2 V, because the supply is 0 at the first Newton guess.
        hold = level(V(rst, vss) - half, 0.1);
        reset_pga = 1 - level(V(stretch_pga) - 0.5, 0.02);
        reset_dm = 1 - level(V(stretch_dm) - 0.5, 0.02);
        I(stretch_pga) <+ ddt(scale * V(stretch_pga));
        I(stretch_pga) <+ -((1 - hold) * (1 - V(stretch_pga)) * scale * ln(2) / stretch_pga_time
                            - hold * V(stretch_pga) * rate_fast);
        I(stretch_dm) <+ ddt(scale * V(stretch_dm));
        I(stretch_dm) <+ -((1 - hold) * (1 - V(stretch_dm)) * scale * ln(2) / stretch_dm_time
                           - hold * V(stretch_dm) * rate_fast);

        // photoreceptor, whose lag scales inversely with the photocurrent
        i_light = max(V(iph, vss), 1e-15);
        target = a_pr * ln(i_light / i_fit);
        I(vpr) <+ ddt(scale * V(vpr));
        I(vpr) <+ -scale * (target - V(vpr)) * i_light / (i_fit * tau_pr);

        // CC-PGA: the memory is the input at the last reset, so the output
        // starts from vref; gain is the range pin's logic level
        high = level(V(gain, vss) - half, 0.1);
        a_pga = a_pga_wide + (a_pga_high - a_pga_wide) * high;
        hp_pga = 2 * `M_PI * f_hp_pga + 1e-6;
        I(pga_memory) <+ ddt(scale * V(pga_memory));
        I(pga_memory) <+ -scale * (a_sf * V(vpr) - V(pga_memory)) * (hp_pga + reset_pga / (100 * t_edge));
        I(vpga) <+ ddt(scale * V(vpga));
        I(vpga) <+ -scale * (a_pga * (a_sf * V(vpr) - V(pga_memory)) - V(vpga)) * 2 * `M_PI * f_lp_pga;

        // delta modulator: gain on vpga's changes, pseudo-resistor and reset
        // toward vref, and Crst's charge moved in by a dump
        hp_dm = 2 * `M_PI * f_hp_dm + 1e-6;
        dump_level = level(V(dump) - 0.5, 0.05);
        I(vout) <+ ddt(scale * (V(vout) - a_dm * V(vpga)));
        I(vout) <+ scale * V(vout) * (hp_dm + reset_dm / (100 * t_edge));
        I(vout) <+ scale * dump_level * V(crst) / tau_dump;

        // comparators, with hysteresis through their own output
        on_level = level(V(cmp_on) - 0.5, 0.05);
        off_level = level(V(cmp_off) - 0.5, 0.05);
        overdrive_on = V(vout) - (vtheta + trip_on - hyst_on / 2) + hyst_on * (on_level - 0.5);
        overdrive_off = (-vtheta + trip_off + hyst_off / 2) - V(vout) + hyst_off * (off_level - 0.5);
        slope = tanh(overdrive_on / lin_cmp);
        rise = positive(slope, 1e-3);
        fall = rise - slope;
        I(cmp_on) <+ ddt(scale * V(cmp_on));
        I(cmp_on) <+ -rate_cmp * (rise * (1 - V(cmp_on)) - fall * V(cmp_on));
        slope = tanh(overdrive_off / lin_cmp);
        rise = positive(slope, 1e-3);
        fall = rise - slope;
        I(cmp_off) <+ ddt(scale * V(cmp_off));
        I(cmp_off) <+ -rate_cmp * (rise * (1 - V(cmp_off)) - fall * V(cmp_off));

        // Delay1, a starved rising-edge delay, cleared at once when its
        // comparator releases; nothing starts while phi_s is high
        ack = 1 - level(V(ack_n, vss) - half, 0.1);
        I(timer_on) <+ ddt(scale * V(timer_on));
        I(timer_on) <+ -(on_level * (1 - V(timer_on)) * scale * ln(2) / delay1
                         - (1 - on_level) * V(timer_on) * rate_fast);
        I(timer_off) <+ ddt(scale * V(timer_off));
        I(timer_off) <+ -(off_level * (1 - V(timer_off)) * scale * ln(2) / delay1
                          - (1 - off_level) * V(timer_off) * rate_fast);

        // request latches behind a mutual exclusion, cleared by phi_s and
        // held clear until the modulator reset ends; the cubic term makes
        // each one bistable
        dump_level = level(V(dump) - 0.5, 0.05);
        on_level = level(V(latch_on) - 0.5, 0.05);
        off_level = level(V(latch_off) - 0.5, 0.05);
        set_on = level(V(timer_on) - 0.5, 0.02) * (1 - off_level) * (1 - dump_level) * (1 - reset_dm);
        set_off = level(V(timer_off) - 0.5, 0.02) * (1 - on_level) * (1 - dump_level) * (1 - reset_dm);
        stage = 4 * rate_fast;
        I(latch_on) <+ ddt(scale * V(latch_on));
        I(latch_on) <+ -(set_on * (1 - V(latch_on)) - (dump_level + reset_dm) * V(latch_on)) * rate_fast;
        I(latch_on) <+ -stage * V(latch_on) * (1 - V(latch_on)) * (V(latch_on) - 0.5);
        I(latch_off) <+ ddt(scale * V(latch_off));
        I(latch_off) <+ -(set_off * (1 - V(latch_off)) - (dump_level + reset_dm) * V(latch_off)) * rate_fast;
        I(latch_off) <+ -stage * V(latch_off) * (1 - V(latch_off)) * (V(latch_off) - 0.5);

        // Phases: phi_h or phi_l until the acknowledge, then phi_s, which
        // ends Delay2 after the acknowledge is released. The Delay2 timer is
        // cleared by the next request rather than by phi_s falling, because
        // clearing it as phi_s falls races phi_s itself.
        phi_h = on_level * (1 - ack) * (1 - dump_level);
        phi_l = off_level * (1 - ack) * (1 - dump_level);
        drive = ack * (1 - level(phi_h + phi_l - 0.5, 0.05)) * (on_level + off_level) * (1 - reset_dm);
        end_dump = level(V(timer_dump) - 0.5, 0.02) + reset_dm;
        I(dump) <+ ddt(scale * V(dump));
        I(dump) <+ -(drive * (1 - V(dump)) - end_dump * V(dump)) * rate_fast;
        I(dump) <+ -stage * V(dump) * (1 - V(dump)) * (V(dump) - 0.5);
        I(timer_dump) <+ ddt(scale * V(timer_dump));
        I(timer_dump) <+ -(dump_level * (1 - ack) * (1 - V(timer_dump)) * scale * ln(2) / delay2
                         - ((on_level + off_level) * (1 - dump_level) + hold) * V(timer_dump) * rate_fast);

        // Crst charged to the measured delta while phi_h or phi_l is high,
        // and emptied into the virtual ground while phi_s is high
        I(crst) <+ ddt(scale * V(crst));
        I(crst) <+ -((phi_h * (delta_on - V(crst)) + phi_l * (-delta_off - V(crst))) * 10 * rate_fast
                     - dump_level * V(crst) * scale / tau_dump - reset_dm * V(crst) * rate_fast);

        // pins
        I(req_on_n, vss) <+ (V(req_on_n, vss) - supply * (1 - on_level)) / r_out;
        I(req_off_n, vss) <+ (V(req_off_n, vss) - supply * (1 - off_level)) / r_out;
        I(vdm, vss) <+ (V(vdm, vss) - half - V(vout)) / r_out;
    end
endmodule
