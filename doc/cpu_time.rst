CPU time of the CI run
======================

The table comes from one ``.ci/run`` of this tree on a clean clone on
2026-12-20 on an 8-core machine, which took 22 min 50 s of wall time and
156 CPU-minutes (``time`` around the whole run, the build and the tests
included). signoff does not report
the CPU time of each run, so the time of a run below is the wall time
between its deck and its last output file. Each run is one ngspice thread,
and with eight of them at once the wall time is close to the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run (tt, ss_cold, ss_hot, ff_hot)
     - How the runs ended
   * - theta_high
     - 4 + 1 at 180 mV + 30 samples
     - 232, 257, 257, 236; 325 at 180 mV; 2,778 s for the 30 samples, 201 to 235 s for those that finished
     - finished, except 15 samples whose operating point failed and 4 that stopped with "timestep too small"
   * - theta_wide
     - 4
     - 203, 225, 222, 223
     - finished
   * - ramp
     - 4
     - 372, 421, 418, 399
     - finished (150 ns maximum step)
   * - step_decade
     - 4
     - 355, 377, 362, 339
     - finished
   * - function
     - 4
     - 45, 54, 49, 45
     - finished
   * - startup
     - 4
     - 305, 305, 329, 333
     - finished
   * - pga_reset
     - 4
     - 24, 24, 23, 18
     - finished
   * - modulator_step
     - 4
     - 21, 20, 19, 21
     - finished
   * - power
     - 1
     - 4
     - finished
   * - noise, dark and the three loop benches
     - 4 each
     - 3 at most
     - finished

The contrast-threshold, decade-step and start-up benches run with a maximum
step of 200 ns and the ramp bench with 150 ns (see the design failure note on
event transients), so about half of their 20,000 to 50,000 time points are
there only to keep the step short, at about 8 ms a point. That puts them over
the 2-minute budget of a run and the whole run over its 120 CPU-minutes, most
of it in the 30 mismatch samples. The start-up bench spends 7.8 ms of
simulated time at that step. ``function`` keeps the 5 us step, and there an event
costs about 400 points: the points gather in four bursts of about 100, at
the request, at the acknowledge with the dump, at the acknowledge release
and at the end of Delay2, where the logic gates switch one after another in
steps of 10 to 30 ps. The periphery clock reaches the analog side once a
period instead of twice (see the note on the periphery logic), and the
bench reset lasts three clocks instead of 5 us, which removed the 2,200
points that the old reset cost.

The ``logic`` and ``flow`` benches came after that run. Alone, with
``signoff sim`` on the same tree, ``logic`` took a few seconds and ``flow``
1 min 34 s of wall time and 1.8 CPU-minutes (the flow runs on two threads).
