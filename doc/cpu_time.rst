CPU time of the CI run
======================

The table comes from one ``.ci/run`` of this tree on a clean clone on
2026-12-21 on an 8-core machine, with the CC-PGA extracted from its layout,
which took 35 min 46 s of wall time and 249 CPU-minutes (``time`` around the
whole run, the build, the tests, the CC-PGA's own configuration and the flow
included). A second clean-clone run of the next commit, whose netlists and
decks are the same, gave the same values.csv in 32 min 5 s and
224 CPU-minutes, so the machine's load moves these times by about a tenth.
signoff does not report the CPU time of each run, so the time of
a run below is the wall time between its deck and its last output file. Each
run is one ngspice thread, and with eight of them at once the wall time is
close to the CPU time: the run times below add up to 252 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run (tt, ss_cold, ss_hot, ff_hot)
     - How the runs ended
   * - theta_high
     - 4 + 1 at 180 mV + 30 samples
     - 205, 194, 234, 237; 305 at 180 mV; 5,610 s for the 30 samples, 157 to 249 s for those that finished
     - finished, except samples 12 and 27, which stopped with "timestep too small"
   * - theta_wide
     - 4
     - 197, 232, 220, 213
     - finished
   * - ramp
     - 4
     - 505, 637, 567, 573
     - finished (125 ns maximum step)
   * - step_decade
     - 4
     - 493, 597, 557, 541
     - finished
   * - startup
     - 4
     - 444, 451, 501, 502
     - finished (175 ns maximum step)
   * - modulator_step
     - 4
     - 127, 188, 132, 131
     - finished
   * - function
     - 4
     - 68, 74, 74, 69
     - finished
   * - pga_reset
     - 4
     - 37, 38, 37, 31
     - finished
   * - power
     - 1
     - 8
     - finished
   * - noise, dark and the three loop benches
     - 4 each
     - 4 at most
     - finished
   * - CC-PGA configuration (DRC, LVS, extraction, ``loop_pga``)
     - 1 + 4
     - about 30 s in all
     - finished

The whole run grew from 184 to between 224 and 249 CPU-minutes against the 120 of the plan
(listed as ``cpu_budget``). Most of the growth comes from the repaired
deltas. The OFF delta was a quarter too large and both were a fifth too
large, so every event bench now sends 20 to 40 % more events, at 400 to 600
time points each. ``step_decade`` and ``startup`` grew most for that reason.
``modulator_step`` now runs the follower, the CC-PGA, the handshake and the
periphery in the loop, and the ramp bench needs a 125 ns step. The 180 mV
case and 2 more samples now run to the end. The contrast-threshold ramps
were shortened from 1 ms to 0.8 ms, which removed 0.4 ms of the 2.24 ms
that each of the 39 runs that use them simulated.

The contrast-threshold, decade-step and modulator benches run with a
maximum step of 200 ns, the start-up bench with 175 ns and the ramp bench
with 125 ns (see the design failure note on event transients), so a large
share of their time points are there only to keep the step short, at 8 to
12 ms a point. ``function`` keeps the 5 us step, and there an event costs
about 550 points: the points gather in bursts at the request, at the
acknowledge with the dump, at the acknowledge release and at the end of
Delay2, where the logic gates switch one after another in steps of 10 to
30 ps. Counted by ngspice's ``rusage`` on the ``function`` deck at tt, the
repaired channel takes 27,226 Newton iterations against 19,247 before (10
events against 7) at the same cost an iteration, so the growth is in the
events and not in the cells.

The ``logic`` and ``flow`` benches run inside the same signoff run. Alone,
with ``signoff sim`` on an earlier tree, ``logic`` took a few seconds and
``flow`` 1 min 34 s of wall time and 1.8 CPU-minutes (the flow runs on two
threads).
