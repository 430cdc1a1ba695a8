CPU time of the CI run
======================

The table comes from one ``.ci/run`` of this tree on a clean clone on
2026-12-20 on an 8-core machine, with the CC-PGA extracted from its layout,
which took 26 min 21 s of wall time and 184 CPU-minutes (``time`` around the
whole run, the build, the tests, the CC-PGA's own configuration and the flow
included). signoff does not report the CPU time of each run, so the time of
a run below is the wall time between its deck and its last output file. Each
run is one ngspice thread, and with eight of them at once the wall time is
close to the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run (tt, ss_cold, ss_hot, ff_hot)
     - How the runs ended
   * - theta_high
     - 4 + 1 at 180 mV + 30 samples
     - 189, 164, 209, 177; 181 at 180 mV; 4,820 s for the 30 samples, 159 to 221 s for those that finished
     - finished, except the 180 mV case and 6 samples, which stopped with "timestep too small"
   * - theta_wide
     - 4
     - 164, 186, 170, 168
     - finished
   * - ramp
     - 4
     - 361, 429, 410, 419
     - finished (150 ns maximum step)
   * - step_decade
     - 4
     - 264, 350, 312, 292
     - finished
   * - function
     - 4
     - 37, 45, 39, 37
     - finished
   * - startup
     - 4
     - 346, 330, 337, 339
     - finished (175 ns maximum step)
   * - pga_reset
     - 4
     - 24, 21, 26, 18
     - finished
   * - modulator_step
     - 4
     - 19, 20, 20, 20
     - finished
   * - power
     - 1
     - 6
     - finished
   * - noise, dark and the three loop benches
     - 4 each
     - 4 at most
     - finished
   * - CC-PGA configuration (DRC, LVS, extraction, ``loop_pga``)
     - 1 + 4
     - about 30 s in all
     - finished

The contrast-threshold and decade-step benches run with a maximum step of
200 ns, the start-up bench with 175 ns and the ramp bench with 150 ns (see the design failure note on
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

The ``logic`` and ``flow`` benches run inside the same signoff run. Alone,
with ``signoff sim`` on an earlier tree, ``logic`` took a few seconds and
``flow`` 1 min 34 s of wall time and 1.8 CPU-minutes (the flow runs on two
threads).
