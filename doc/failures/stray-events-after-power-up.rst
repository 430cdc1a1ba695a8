Stray OFF events after power-up at 100 pA
=========================================

At 100 pA in the high range the channel sent OFF events with the light
constant within 0.3 ms of power-up: one at tt, none at ss_cold, six at
ss_hot and two at ff_hot. The supply, the references and the biases ramped
from 0 V in 1 us or 10 us, and ``rst`` was released 20 us into the ramp. No
bench powers up at 100 pA in the high range: ``startup`` runs at 1 nA in
the wide range and counts from 5 ms on, and the theta benches start from
an operating point.

Cause: the photoreceptor settles more slowly at 100 pA than the reset
stretch lasts. When the stretched CC-PGA reset ended, 88 to 102 us after
power-up, vpr still had 0.8 mV (ss_cold) to 3.7 mV (ss_hot) to go. The
CC-PGA passes that on at its high-range gain, so its output settled 38 mV
(ss_cold) to 227 mV (ss_hot) above vref. The modulator reset was released
31 to 39 us after the CC-PGA's, when vpga still had 19 mV (ss_cold), 27 mV
(tt), 47 mV (ff_hot) and 148 mV (ss_hot) to go. The modulator's gain of 16
makes that 0.3 to 2.4 V at vdm, none to about seven deltas.

Fix: none in the circuit yet. A second reset of 60 ns, 1 ms after power-up
once the light was steady, left vpga 0.3 to 5.0 mV below vref, and no
event followed it. The datasheet asks for that second reset, or for the
events of the first millisecond to be discarded. A stretch that lasts until
the photoreceptor has settled at 100 pA would remove the need for it.

The figures come from hand runs of a copy of the ``startup`` deck changed to
that sequence (``signoff sim`` on the tree of commit d2dba80 at the four
corners, transistors with the CC-PGA extracted). The deck is not a project
bench.
