Stray OFF events after power-up at 100 pA
=========================================

At 100 pA in the high range the channel sent OFF events with the light
constant within 0.3 ms of power-up: one at tt, none at ss_cold, six at
ss_hot and two at ff_hot. The supply, the references and the biases ramped
from 0 V in 1 us or 10 us, the bias lines carried no capacitance, and
``rst`` was released 20 us into the ramp. No bench powers up at 100 pA in
the high range: ``startup`` runs at 1 nA in the wide range and counts from
5 ms on, and the theta benches start from an operating point.

Cause: the photoreceptor settles more slowly at 100 pA than the reset
stretch lasts. When the stretched CC-PGA reset ended, 88 to 102 us after
power-up, vpr still had 0.8 mV (ss_cold) to 3.7 mV (ss_hot) to go. The
CC-PGA passes that on at its high-range gain, so its output settled 38 mV
(ss_cold) to 227 mV (ss_hot) above vref. The modulator reset was released
31 to 39 us after the CC-PGA's, when vpga still had 19 mV (ss_cold), 27 mV
(tt), 47 mV (ff_hot) and 148 mV (ss_hot) to go. The modulator's gain of 16
makes that 0.3 to 2.4 V at vdm, none to about seven deltas.

The figures above come from hand runs of a copy of the ``startup`` deck
changed to that sequence (``signoff sim`` on the tree of commit d2dba80 at
the four corners, transistors with the CC-PGA extracted). The deck is not a
project bench.

With capacitance from ``vb_pr`` to vss the CC-PGA output stays at its low
rail instead, with no event, until the second reset. The issue
"Datasheet: power-up at 100 pA holds only while vb_pr follows vdd" reported
this from its own runs, which were not repeated here: the bias currents
ramping from 0 with the supply, 50 fF from each bias line to vss, the
references through 1 kohm with 1 pF, 50 fF of column wire and an hv
inverter on each request, the sequence above, transistors with the CC-PGA
extracted. After a 1 us ramp the output sat 1.5 to 1.8 V below vref 1 ms
after power-up at all four corners, and the step of light at 2 ms gave no
event. After a 10 us ramp it did the same at ff_hot, and at tt, ss_hot and
ss_cold it sat 1.50, 0.69 and 0.36 V below vref after 31, 19 and 7 stray
ON events in the first 0.3 ms. 50 fF on ``vb_pr`` alone stopped the channel
after a 1 us ramp at tt and ff_hot; 50 fF on ``vfb`` or ``vcas`` alone
changed nothing. While the supply rises, ``vb_pr`` then lags vdd, so the
photoreceptor's load pFET conducts far more than its 20 nA and, through the
feedback pFET, charges vpr and pd well past their operating point. At
100 pA only the photocurrent brings them back, far more slowly than the
reset stretch lasts, and the CC-PGA passes the rest of that settling on at
its high-range gain to its low rail, where its pseudo-resistor leaves it.
The bench generator's lines carry no capacitance and each of its currents
is full once its line has 0.1 V of headroom, so ``vb_pr`` followed vdd in
every run of ours.

Fix: none in the circuit yet. A second reset of 60 ns, 1 ms after power-up
once the light was steady, left vpga 0.3 to 5.0 mV below vref in our runs,
and no event followed it; with 50 fF on the bias lines the issue's runs
gave 4 to 6 ON and 3 to 5 OFF events for the step after it at all four
corners, none stray and none of the wrong polarity. In the same runs a
1 ms ramp with ``rst`` released 20 us after it gave 4 or 5 events each way.
``vb_pr`` decoupled to vdd restored power-up in the issue's runs: 0.5 pF
to vdd with 50 or 100 fF to vss after both ramps at tt, ss_hot and ff_hot,
while 0.2 pF with 100 fF did not. The datasheet asks for the second reset
1 ms after power-up with the light steady, and for ``vb_pr`` decoupled to
vdd by several times its capacitance to vss. Discarding the events of the
first millisecond is not offered, because it leaves a silent channel when
``vb_pr`` lags. A stretch that lasts until the photoreceptor has settled
at 100 pA would remove the need for the second reset.
