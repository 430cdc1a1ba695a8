CPU time of the CI run
======================

The table comes from one ``.ci/run`` of commit aa12d7e on a clean clone on
2026-12-21 on an 8-core machine with nothing else running, with the CC-PGA
extracted from its layout. It took 27 min 17 s of wall time and 177.8
CPU-minutes (``time`` around the whole run, user and system, the build, the
tests, the CC-PGA's own configuration, the flow and the three planted
faults included). The run of commit 92b8882 just before it, the same
benches without the third fault, took 20 min 40 s and 148.8 CPU-minutes,
and every run below took 25 to 40 % longer in the later run for the same
work (the figures and step counts are the same), so the machine's speed
moves these times by that much. A third run, of commit 97f08be, which
changed only documents, gave the same figures again and took 30 min 9 s and
194.0 CPU-minutes, over the 183 that CI must not pass. signoff does not report the CPU time of
each run, so the time of a run below is the wall time between its deck and
its last output file. Each run is one ngspice thread, and with eight at once
the wall time is close to the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run (tt, ss_cold, ss_hot, ff_hot)
     - How the runs ended
   * - theta_high
     - 4 + 1 at 180 mV + 30 samples
     - 114, 114, 135, 143; 112 at 180 mV; 3,192 s for the 30 samples, 92
       to 135 s for those that finished
     - finished, except sample 23, which stopped with "timestep too small"
       at 0.56 ms
   * - theta_wide
     - 4
     - 124, 149, 137, 142
     - finished
   * - ramp
     - 4
     - 393, 467, 411, 394
     - finished (125 ns maximum step)
   * - startup
     - 4
     - 344, 342, 388, 360
     - finished (175 ns maximum step)
   * - step_decade
     - 4
     - 269, 331, 278, 259
     - finished
   * - model (transistor theta run, block runs and the model)
     - 4
     - 142, 121, 147, 150
     - finished
   * - model_sine
     - 1
     - 111
     - finished
   * - modulator_step
     - 4
     - 91, 121, 74, 87
     - finished
   * - function
     - 4
     - 63, 67, 60, 64
     - finished
   * - pga_reset
     - 4
     - 25, 33, 28, 26
     - finished
   * - power, noise, dark and the three loop benches
     - 1 or 4 each
     - 8 at most
     - finished
   * - planted faults (the model bench at four corners under the model
       fault, ``loop_photoreceptor`` at four corners, the logic bench)
     - 9
     - 241 s of wall time in all
     - each fault caught
   * - CC-PGA configuration (DRC, LVS, extraction, ``loop_pga``, its fault)
     - 1 + 4
     - about 30 s in all
     - finished

The run before took 224 and 249 CPU-minutes in two clean-clone runs, against
the 183 of the run before that and the 120 of the plan (listed as
``cpu_budget``). The equal deltas had put 20 to 40 % more events into every
event bench, and an event costs about 600 analog time points at about three
Newton iterations each, most of them in the bursts where the handshake's
gates switch. Neither the time step nor the tolerances could be eased for
it: a 1 us maximum step, ``reltol=3e-4``, ``reltol=1e-3`` or ngspice's
normal truncation tolerance (``set xtrtol=7``; with XSPICE parts in the
deck ngspice uses 1) each stopped the theta run at tt with "timestep too
small", two of them in a copy of the deck cut short at 0.5 ms (design
failure note "Event transients stop with timestep too small").
So the benches now send fewer events:

- the contrast-threshold ramps span 0.075 (high range) and 0.55 (wide
  range) in ln(photocurrent) over 0.55 ms each way, at the same rate as
  before, which gives about 6 events each way instead of 10, and theta at
  tt moved by under 0.1 %;
- the 180 mV case spans 0.04, since its theta is half as large;
- the theta ramps at the start of ``ramp`` and ``step_decade`` span 0.45
  over 0.5 ms (5 or 6 events) instead of 0.9 over 1 ms;
- ``step_decade`` waits 0.5 ms after each step instead of 1 ms, since every
  event of a step came within 35 us of it.

The ``model`` bench takes its deltas and handshake timing from its own
transistor theta run, which is the run it is compared with, so it adds no
loop run of its own. The planted model fault reruns that bench at the four
corners. Without the model and its fault the whole run is well under the
183 CPU-minutes (148.8 with the model benches but not the fault). With them
it took 177.8 and 194.0 CPU-minutes in two runs of the same work, so it is
not reliably under 183, and it is still over the plan's 120, because an
event costs about four times the 150 time points the plan assumed.

The ``logic`` and ``flow`` benches run inside the same signoff run. Alone,
with ``signoff sim`` on an earlier tree, ``logic`` took a few seconds and
``flow`` 1 min 34 s of wall time and 1.8 CPU-minutes (the flow runs on two
threads).
