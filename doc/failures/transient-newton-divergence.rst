Event transients stop with "timestep too small"
===============================================

The contrast-threshold, ramp, decade-step and start-up benches stop with
"timestep too small" shortly after the first event, while ``function``
finishes at every corner. The node that ngspice names (a bias line, the
photodiode's internal diode node, or "cause unrecorded") has nothing to do
with it.

We reduced the failure to a deck with the modulator, both comparators, the
handshake cell and a behavioural acknowledge, and traced the Newton
iterations. When a handshake gate switches inside a time step, the iterates
of its nodes run away to tens of volts and then to 1e5 V and beyond. The
kit's PSP103 model is compiled for ngspice through OSDI, and its Verilog-A
source has no ``$limit`` on any terminal voltage, so nothing pulls such an
iterate back. The rejected step is retried from the last iterate of the
failed attempt rather than from the last accepted point, the model then
returns NaN (a square root of a slightly negative junction term), and every
later attempt starts from NaN until the step falls below its minimum.

What did not help: trap, maxord=1, reltol=1e-3, itl4=100, abstol, vntol,
chgtol, gmin, rshunt and pivtol changes, KLU, noopiter, 1 pF on every bias
line, 20 to 500 fF on vdm, ack_n, the logic outputs and the delay outputs,
two extra inverters to square up the Delay1 and Delay2 edges, and plain
capacitors in place of the MIM units in the handshake. A bench ring that put
a time point every 200 ns only while vdm was near a threshold, a comparator
was tripped or phi_s was high got ``theta_high`` at tt from 414 to 730 us,
because a 5 us step can carry vdm across the whole window.

What did help: a maximum step of 200 ns for the whole transient. In the
whole run of 2026-12-20 with it, ``theta_high`` and ``theta_wide`` finished
at every corner, ``step_decade`` at every corner and ``ramp`` at three of
them, at 3 to 6 minutes a run instead of under two. ``ramp`` still stopped
at tt (1.97 ms), early in its linear ramp where events come every 20 us.
With 100 ns it passed at tt but stopped at ss_hot (1.84 ms) instead, so the
failures get rarer with shorter steps but do not go away. 4 of the 30
mismatch samples of ``theta_high`` stopped too. ``function``
finishes with a 5 us step because its events follow a light step, while the
step is still small.

The start-up bench was a different case: it stopped in its supply ramp
because its ideal bias currents pulled two bias lines below ground, and then
because of a gmin that ngspice's fallback operating point leaves on every
node. The design failure note "Start-up bench: a transient operating point
leaves gmin on every node" has both and their fixes; the bench now runs with
the 200 ns step as well.

``ramp`` stopped at tt with 200 ns (1.97 ms), and with the start-up bench's
bias sources and drivers in every bench it stopped there at 1.59 ms instead,
while ``theta_wide`` then stopped at tt (0.31 ms), where it had finished
before. The other benches therefore keep their ideal bias currents and
drivers (``supply_ramps = 0``), which leaves their netlists and their runs as
they were, and ``ramp`` runs with 150 ns, with which it finished at all four
corners. At ss_cold it then counted one OFF event in the ramp, at 1.2641 ms,
followed by two ON events 1.1 and 2.3 us later. The same pattern came at
ss_hot in a trial run with the start-up bench's parts, and a rerun of that
deck to 1.6705 ms with the handshake's nodes saved showed it: the OFF request
latch set within one time step of about 5 ns, with the OFF comparator's
output at 0 V, Delay1 idle and its trigger low, and vdm 7 mV above vrefh,
where the ON comparator was about to trip. Nothing in the circuit drives that
latch then, so we take it for a failure of the iteration that lands a latch
in its other state (as in the design failure note "Request latches set
together"); it stays a listed miss.

In the reduced deck, ``.options pivtol=1e-21`` made an operating point
converge directly where gmin and source stepping had failed, which points at
near-floating nodes inside the logic stacks. It did not help the 15
mismatch samples whose operating point fails: there the model returns NaN
during gmin stepping already, and noopiter and a ``.nodeset`` of the idle
handshake state did not help either. Nor did gminsteps=20, itl1=1000,
source stepping alone or gmin=1e-13 on sample 1. Even the typical corner
needs dynamic gmin stepping, so the operating point is marginal everywhere,
and switching the mismatch off in any one block (which also reshuffles the
random draws of all the others) let sample 1 converge. A ``.nodeset`` of
every circuit node at the typical operating point let samples 1, 4, 5, 9
and 11 converge at once without gmin stepping; the bench nodes alone, or the
channel nodes alone, did not. ``theta_high`` therefore starts from the
typical operating point (``make nodeset`` writes it from a tt run). With it
all 30 samples found their operating point, 25 finished their transient
(ON sigma/mean 0.024, OFF 0.014), and 5 stopped with "timestep too small"
between 0.39 and 1.79 ms (``signoff sim theta_high --samples 30`` at tt,
schematic, 2026-12-20). The typical figures moved in the fifth digit.

With the drawn CC-PGA in the channel the whole run of 2026-12-20 had
``theta_high`` stop at tt (0.93 ms), its 180 mV case at 1.38 ms,
``startup`` at ff_hot (7.44 ms) and 8 of the 30 mismatch samples, while
``ramp`` now finished at every corner without an OFF event. A rerun of the
tt case with every node saved showed the failure at the moment the ON
request latch flips, with the step already down to 10 ns and no node out of
range at the last accepted point. ``.options itl4=3`` and ``itl4=5`` gave
the same stop to the nanosecond, so the iteration is not running out of
tries, which we take to mean that a device returns a value that no smaller
step mends. Maximum steps
of 150 ns and 120 ns stopped it earlier (0.62 and 0.77 ms). With the
operating-point guesses written from the schematic channel instead of the
drawn one, ``theta_high`` finished at all four corners. ``startup``
stopped at ss_hot with a 150 ns step and finished at every corner with
175 ns. Which setting finishes cannot be told in advance. We keep the ones
with which every locked corner finishes, and the record above says what
each alternative did. In the whole run with them every locked corner of
every bench finished, while the 180 mV case stopped at 1.20 ms and 6 of the
30 samples between 0.30 and 1.07 ms.

The event benches now run with the 200 ns step (175 ns in ``startup``,
150 ns in ``ramp``), and the rows that still get no figure stay pending
with this reason. A transistor model with Newton
limiting, or a simulator that restarts a rejected step from the last
accepted solution, would let the benches go back to long steps.

After the repairs of the third review (request gates with one idle state,
complementary dump switch, CC-PGA reset trim), the mismatch samples were
run again at tt, and each attempt is recorded here.

1. The request gates without a hold path, with everything else as before
   (``signoff sim theta_high`` at tt with its 30 samples): 27 of 30
   finished, and samples 6, 8 and 26 stopped between 0.46 and 0.77 ms.
   A rerun of sample 6 to 464.7 us with the handshake and comparator nodes
   saved showed every node idle and vdm 5 mV above vrefh, so the stop came
   as the ON comparator tripped, not at a latch.
2. About 1 fF of estimated wiring on each inner net of the comparator
   (tail, mirror, stage1, stage2), which the cell had lacked: the three
   samples that had stopped ran to the end, by hand from their own run
   folders with the same seeds.
3. Both together with the repaired modulator and CC-PGA (the whole
   ``signoff run`` of 2026-12-21 before the CI run): 25 of 30 finished, and
   samples 4, 16, 18, 20 and 26 stopped between 0.50 and 1.09 ms, two of
   them reported at the photodiode junction. In the same run ``ramp``
   stopped at tt (1.39 ms) with its 150 ns step, and a trial with 175 ns
   stopped there too (1.26 ms). With 125 ns it finished at all four
   corners, so it runs with 125 ns.

4. The contrast-threshold ramps shortened from 1 ms to 0.8 ms and started
   at 300 us instead of 240 us (the quiet window, and CPU time, since the
   equal deltas put 20 to 40 % more events into every event bench): in the
   CI run of 2026-12-21, 28 of 30 samples finished, samples 12 and 27
   stopped at 0.70 and 0.85 ms, and the 180 mV case at tt finished for the
   first time since the CC-PGA was drawn.

5. Shorter contrast-threshold ramps at the same rate, to cut CPU time:
   0.075 in ln(photocurrent) each way over 0.55 ms in the high range
   (0.55 over 0.55 ms in the wide range), so about 6 events each way
   instead of 10 (``signoff sim theta_high`` at tt with its 30 samples,
   2026-12-21): the typical run and the 180 mV case finished, and 29 of
   30 samples, with sample 23 stopped at 0.56 ms. Theta at tt moved from
   1.0120 and 1.0124 % to 1.0125 and 1.0121 %.
6. 0.08 each way over 0.4 ms, a rate 47 % higher (same bench and date):
   the typical run stopped at 0.65 ms, and samples 18 and 21 at 0.49 and
   0.65 ms. One run proves little, but the ramp bench, whose events come
   every 20 us, also needs the shortest step, so the ramps keep the rate of
   about 0.14 per ms of attempt 5.

To cut CPU time we also tried, on the theta deck at tt of the CI tree of
2026-12-21 run by hand: a maximum step of 1 us (stopped at 0.85 ms, and 5 of
the first 10 mismatch samples stopped as well), ``reltol=3e-4`` (stopped at
0.49 ms), and, in a copy cut short at 0.5 ms, ``reltol=1e-3`` and
``set xtrtol=7`` (both stopped at 0.49 ms, at the second event). ngspice
tightens its truncation tolerance from 7 to 1 whenever XSPICE parts are in
the deck, and ``xtrtol`` restores it; ``trtol`` alone has no effect then.
The short steps at every switching gate are therefore what keeps the
iteration on track, and each event costs about 600 time points.

The start-up bench's settling before its first step was cut from 5 ms to
save CPU time, with the rest of the run moved up with it (``signoff sim
startup``, 2026-12-21). With 1 ms and with 2 ms it stopped at ff_hot, both
times 0.405 ms after the step, among the OFF events that follow the step
back. With 1.5 ms it finished at all four corners with the same event
counts as before. The start-up row itself names 5 ms of settling, though,
so the bench keeps 5 ms, with which it finished at every corner.

7. Shorter contrast-threshold ramps again, at the same rate of about
   0.136 per ms, to cut CPU time (the whole CI run took 177.8 to 194.0
   CPU-minutes against the 183 it must not pass): 0.064 each way over
   0.47 ms, which leaves at least 4 events in each ramp at every corner and
   in every sample of the run before (``signoff sim theta_high theta_wide
   model``, tree of 2026-12-21 with the shared wrdata reader). All 30
   samples finished for the first time (sigma/mean 0.0157 ON and 0.0175
   OFF, met), and the 180 mV case, but the typical run stopped at 0.418 ms,
   at its first ON event, and with it the model bench at tt. The wide-range
   ramps of 0.46 each way over 0.46 ms finished at every corner.
8. Four other spans at the same rate, each in a copy of the tree, first at
   the four corners and the 180 mV case (``signoff sim theta_high
   --samples 0``), then with the 30 samples at tt (same day). Every one
   finished at the four corners and at 180 mV; the samples that stopped
   were:

   .. list-table::
      :header-rows: 1

      * - Span, ramp
        - Samples that stopped
      * - 0.063 over 0.463 ms
        - 2, 17, 30
      * - 0.0645 over 0.473 ms
        - 8, 11, 21
      * - 0.065 over 0.477 ms
        - 1, 4, 5, 24
      * - 0.066 over 0.485 ms
        - 28, at 0.49 ms

   The bench keeps 0.066 over 0.485 ms, with which every locked corner
   finishes and 29 of the 30 samples (sigma/mean 0.016 ON and 0.017 OFF
   over them). Its runs have 5 to 13 % fewer time points than those of
   attempt 5 (12 % over the typical run and the samples that finished in
   both).

9. ``ramp`` with a longer maximum step, to cut CPU time, since its quiet
   stretches at 125 ns held over half of its time points (``signoff sim
   ramp``, same day, each in a copy of the tree): 175 ns stopped at tt at
   0.81 ms, and 200 ns finished at all four corners with ON counts within
   0.02 % of those of the 125 ns runs (+1.96 to +3.84 % against +1.95 to
   +3.84 %), no OFF event and no overlap, and 20 % fewer time points. ``ramp`` now runs with 200 ns. In the same way
   ``step_decade`` with 0.3 ms instead of 0.5 ms after each step finished
   at all four corners with the same figures and 6 % fewer points.
   ``startup`` with 200 ns and with 250 ns instead of 175 ns both stopped
   at tt (6.03 and 6.82 ms), so it keeps 175 ns.
10. A 250 ns maximum step in the theta decks (``benches/parts/theta.inc``)
    and in ``ramp``, after the CI run of af5514d took 184.3 CPU-minutes
    (``signoff sim theta_high ramp`` and ``signoff sim theta_wide`` in a
    copy of the tree, same day): ``ramp`` stopped at tt, while the theta
    runs finished at the four corners of both ranges and at 180 mV with 9 %
    fewer time points, but samples 5, 11, 20 and 28 stopped. Four samples
    without a figure instead of one is too high a price for about 7
    CPU-minutes, so both keep 200 ns.

Which samples stop changes with every change to a deck, and no setting
found so far gets all 30 through together with the typical run. The spread
rows stay pending with the figures of the samples that finish.
