False OFF event after a reset
=============================

``theta_high`` sent one OFF event at constant light about 124 us after the
bench reset, at tt, ss_hot and ff_hot and in 20 of the 30 mismatch samples,
before its ramp started. The start-up rows missed it, because they run at
1 nA and started counting 150 us after each reset.

Cause: the CC-PGA output stepped by 38 to 111 mV when its reset switch
opened on the extracted layout, and then settled with the high range's
closed-loop time constant (about 15 us, 18 us at ss_hot). The modulator's
reset was released about 15 us after the CC-PGA's, while vpga was still
some 30 mV from its final value, and the modulator's gain of 16 took vdm
past vrefl.

Fix, in two parts. The CC-PGA reset switch and its dummy were trimmed again
on the extracted layout (switch 0.3/0.93 um, dummy 0.3/0.6 um, the switch
placed next to the vx trunk and the rst_sw track moved away from vpga), so
the release step is -6.0 to +0.5 mV and the output is within 2.5 mV of its
final value 0.6 to 5.8 us after the release. The handshake now releases the
modulator reset 31 to 39 us after the CC-PGA's (a 0.3/4 um starving device
for that delay), 6 to 55 times that settling, so a switch step of 10 mV
left by mismatch still settles in time at 70 C. The theta benches start
their ramp 300 us into the run, over 100 us after the modulator reset is
released even where mismatch slows the starved delays, and count the
events and vdm's drift in between. The figures here come from
``pga_reset`` in the CI run of 2026-12-21, extracted CC-PGA and schematic
handshake; in the same run ``theta_high`` sent no event before its ramp at
any corner or in any of the 28 samples that finished.

In the channel itself the step is -5.1 to +0.8 mV: a copy of each corner's
``theta_high`` deck from that CI run, cut at 250 us and rerun by hand with
rst_pga saved, read vpga 0.5 us before rst_pga fell and 50 us after it,
and vpga moved by under 0.1 mV in the next 50 us.

The ramp first started at 240 us. In the whole run before the CI, mismatch
in the starved delays put the modulator's release anywhere from 75 to
170 us into the run, so 4 of the 30 samples had less than 100 us of
constant light before the ramp (69 to 97 us). The ramp now starts at
300 us, which leaves 129 to 225 us in the samples that finish.
