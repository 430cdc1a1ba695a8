CPU time of the CI run
======================

The table comes from one ``.ci/run`` of commit af5514d on a clean clone on
2026-12-21 on an 8-core machine with nothing else running, with the CC-PGA
extracted from its layout. It took 29 min 4 s of wall time and 184.3
CPU-minutes (``time`` around the whole run, user and system, the build, the
tests, the CC-PGA's own configuration, the flow and the three planted
faults included), over the 183 that CI must not pass. The run of commit
75a86fc an hour before it simulated the same decks with the same results
(af5514d adds only the overlap and wrong-dump counts of the loop runs,
which now also write their two request waveforms) and took 26 min 26 s and 172.0
CPU-minutes. signoff does not report the CPU time of each run, so the time
of a run below is the wall time between its deck and its last output file.
Each run is one ngspice thread, and with eight at once the wall time is
close to the CPU time: the typical theta run alone on the idle machine
afterwards took 117 CPU-seconds, against 130 s in the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run (tt, ss_cold, ss_hot, ff_hot)
     - How the runs ended
   * - theta_high
     - 4 + 1 at 180 mV + 30 samples
     - 130, 119, 147, 147; 106 at 180 mV; 3,450 s for the 30 samples, 101
       to 131 s for those that finished
     - finished, except sample 28, which stopped with "timestep too small"
       at 0.49 ms
   * - theta_wide
     - 4
     - 118, 146, 131, 129
     - finished
   * - ramp
     - 4
     - 311, 420, 367, 356
     - finished (200 ns maximum step)
   * - startup
     - 4
     - 351, 340, 370, 365
     - finished (175 ns maximum step)
   * - step_decade
     - 4
     - 286, 387, 329, 323
     - finished
   * - model (transistor theta run, block runs and the model)
     - 4
     - 110, 94, 135, 140
     - finished
   * - model_sine
     - 1
     - 120
     - finished
   * - modulator_step
     - 4
     - 109, 155, 100, 120
     - finished
   * - function
     - 4
     - 71, 76, 78, 75
     - finished
   * - pga_reset
     - 4
     - 29, 34, 31, 32
     - finished
   * - power, noise, dark and the three loop benches
     - 1 or 4 each
     - 8 at most
     - finished
   * - planted faults (the model bench at four corners under the model
       fault, ``loop_photoreceptor`` at four corners, the logic bench)
     - 9
     - 263 s of wall time in all, 125 to 131 s for each model run
     - each fault caught
   * - flow
     - 1
     - 96
     - finished
   * - CC-PGA configuration (DRC, LVS, extraction, ``loop_pga``, its fault)
     - 1 + 4
     - about 30 s in all
     - finished

The machine's speed moves these times by up to a third, and so whether
the whole run stays under 183 CPU-minutes. The six clean-clone runs of the
day took 148.8 (92b8882, without the third planted fault), 177.8 (aa12d7e),
194.0 (97f08be), 186.3 (9b13c15), 172.0 (75a86fc) and 184.3 (af5514d)
CPU-minutes; the last two ran the same simulations, after the cuts below.
The benches whose decks did not change over the day (``startup``,
``function``, ``modulator_step`` and ``pga_reset``) took 1,804, 2,173,
2,055, 2,157, 2,290 and 2,336 s in all in those runs, so the last run was
on the slowest machine of the day. A later clean-clone run of 41d117a,
whose simulations are those of af5514d, took 10 min 38 s and 68.2
CPU-minutes. The CI run is therefore not reliably under 183 (listed as
``cpu_budget``).

Before the cuts the whole CI took 177.8 to 194.0 CPU-minutes.
An event costs about 600 analog time points at about three Newton
iterations each, most of them in the bursts where the handshake's gates
switch, and neither the time step nor the tolerances could be eased for
it: a 1 us maximum step, ``reltol=3e-4``, ``reltol=1e-3`` or ngspice's
normal truncation tolerance (``set xtrtol=7``; with XSPICE parts in the
deck ngspice uses 1) each stopped the theta run at tt with "timestep too
small", two of them in a copy of the deck cut short at 0.5 ms (design
failure note "Event transients stop with timestep too small").
So the benches send fewer events and spend fewer points where nothing
happens:

- the contrast-threshold ramps span 0.066 (high range) and 0.46 (wide
  range) in ln(photocurrent) over 0.485 and 0.46 ms each way, at the same
  rates as before, which leaves 4 to 6 events each way (10 before the
  third review, 6 before the cuts); theta moved by 0.1 % at
  most at every corner, and the high-range theta runs have 12 % fewer
  time points;
- the 180 mV case spans 0.034, since its theta is half as large;
- the theta ramps at the start of ``ramp`` and ``step_decade`` span 0.45
  over 0.5 ms (5 or 6 events) instead of 0.9 over 1 ms;
- ``ramp`` runs with a 200 ns maximum step instead of 125 ns, with which
  it finished at every corner with ON counts within 0.02 % of the 125 ns
  runs and 20 % fewer time points (175 ns stopped at tt);
- ``step_decade`` waits 0.3 ms after each step instead of 0.5 ms (1 ms
  earlier on), since every event of a step came
  within 35 us of it.

A 250 ns step in the theta decks and in ``ramp`` was tried after the run
of af5514d: ``ramp`` stopped at tt, and the theta runs had 9 % fewer time
points but 4 of the 30 samples stopped instead of 1, so it was not kept.
``startup`` keeps its 5 ms of settling, which the start-up row names, and
its 175 ns step: 200 ns and 250 ns each stopped at tt. Its settling alone
took 148 CPU-seconds at tt (a copy of the deck stopped at 5 ms, run by hand
on the tree of 9b13c15), against 315 s for the whole run at tt in the CI
run of that commit, because a 5 ms transient at a 175 ns step has at least
28,600 time points.

The ``model`` bench takes its deltas and handshake timing from its own
transistor theta run, which is the run it is compared with, so it adds no
loop run of its own. The planted model fault reruns that bench at the four
corners. Every whole run but the one of 41d117a was over the plan's 120
CPU-minutes, because an event costs about four times the 150
time points the plan assumed.

The ``logic`` and ``flow`` benches run inside the same signoff run. Alone,
with ``signoff sim`` on an earlier tree, ``logic`` took a few seconds and
``flow`` 1 min 34 s of wall time and 1.8 CPU-minutes (the flow runs on two
threads).
