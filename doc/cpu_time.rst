CPU time of the CI run
======================

The table comes from one whole ``signoff run signoff/kasdel.toml`` of this
tree on 2026-12-20 on an 8-core machine, which took 4 min 26 s of wall time
and 31.6 CPU-minutes in all (``time`` around the command). signoff does not
report the CPU time of each run, so the time of a run below is the wall time
between its deck and its last output file. Each run is one ngspice thread,
and with eight of them at once the wall time is close to the CPU time. A run
that stopped early is counted up to where it stopped, and its stop is named.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run (tt, ss_cold, ss_hot, ff_hot)
     - How the runs ended
   * - function
     - 4
     - 38.5, 48.9, 44.4, 37.3
     - finished
   * - theta_high
     - 4 + 1 at 180 mV + 30 samples
     - 31.2, 1.9, 32.0, 25.1; 11.4 at 180 mV; 530 s for the 30 samples, at most 104 s
     - "timestep too small" at tt, ss_hot, ff_hot, at 180 mV and in every sample; ss_cold ended after its operating point
   * - theta_wide
     - 4
     - 73.8, 113.3, 119.4, 43.6
     - finished at ss_cold and ss_hot; "timestep too small" at tt and ff_hot
   * - ramp
     - 4
     - 9.9, 82.8, 14.0, 112.7
     - "timestep too small" at every corner
   * - step_decade
     - 4
     - 11.0, 86.0, 12.8, 99.2
     - "timestep too small" at every corner
   * - startup
     - 4
     - 6.8, 10.8, 4.6, 4.7
     - "timestep too small" in the supply ramp at every corner
   * - modulator_step
     - 4
     - 18.3, 13.0, 20.1, 14.4
     - finished
   * - pga_reset
     - 4
     - 22.1, 22.6, 22.3, 22.0
     - finished
   * - power
     - 1
     - 5.6
     - finished
   * - noise, dark and the three loop benches
     - 4 each
     - 3.3 at most
     - finished

An event costs about 400 analog time points. ``function`` at tt takes 3842
points for seven events and their resets at about 10 ms a point, and the
points of each event gather in four bursts of about 100: the request, the
acknowledge with the dump, the acknowledge release, and the end of Delay2.
In each burst the logic gates switch one after another in steps of 10 to 30
ps. Where ``theta_wide`` finished, it needed 113 to 119 s, close to the
2-minute limit that each run has in the configuration. The periphery clock
now reaches the analog side once a period instead of twice (see the note on
the periphery logic), and the bench reset lasts three clocks instead of 5 us,
which removed the 2,200 points that the old reset cost.
