Request latches with two idle states
====================================

Mismatch sample 10 of ``theta_high`` at tt sent an OFF event at 543 us with
nothing driving the OFF request: trig, cmp_off and phi_s were at 0 V when
q_off went from 0 to 3.1 V within one 4.5 ns step, and two ON events followed
within 2.3 us. Samples 9, 10, 18 and 23 of the 30 did the same, and one
corner run of ``ramp`` showed it earlier.

Cause: each request gate held its request through q_on (or q_off) as long as
phi_s and rst were low, so with trig and the comparator low the gate and the
mutual-exclusion NOR behind it still formed a latch with two stable states.
A Newton iterate that lands in the set state is a valid solution of the
circuit, and so is a glitch in silicon. Because one Delay1 serves both
comparators, the other polarity's latch was bistable again during every
event. A reset inside a handshake had a third hole: rst cleared the gates
only while it was high, and Delay1's output could still be high when it
fell, so the request set again and phi_s dumped onto a modulator still held
in reset.

Fix: the request gate is now NAND(trig, own comparator, phi_s_n, run), with
no hold path. A hold enabled by the comparator and the trigger is the set
path itself, and the request still stays set from the trigger to the dump,
because the comparator stays tripped until the dump moves vdm back. The
cross-coupled NORs stay as the mutual exclusion, and they are bistable only
while both request gates are low. run is NOR(rst, rst_dm), so the gates,
Delay1 (d1_n is held high) and phi_s (through clr) stay cleared until the
modulator reset falls, not only while rst is high.

With only this change, the 27 of 30 samples of ``theta_high`` at tt that
finished sent no event of the wrong polarity and no overlapping requests,
against 4 of 30 before (``signoff sim`` at tt with its 30 samples, before the
modulator and CC-PGA repairs). A request was never released before its
acknowledge in that run at tt (22 requests, checked on the saved request
and acknowledge waveforms).

In the CI run of 2026-12-21, with the other repairs in, the 28 samples
that finished and the four corners again sent no event of the wrong
polarity and no overlapping requests. At the slowest and fastest corners
no request was released before its acknowledge (17 requests at ss_cold,
23 at ss_hot and 23 at ff_hot), checked on the request and acknowledge waveforms that
``theta_high`` writes (``handshake.dat``) with a short script that is not
part of the project.
