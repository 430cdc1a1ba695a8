Crossed corners
===============

The locked corners pair slow transistors with low supply and worst-case
passives, and fast transistors with high supply and best-case passives. The
ranges also allow the crossings below, so each block's shortest bench runs
there once, outside CI, from its own configuration (``make crossed``, which
runs ``signoff run corners/crossed.toml``). Its rows repeat the limits of the
rows in ``signoff/`` that these benches print.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 3.0 V
     - 70 C
     - bcs
   * - ff_cold_high
     - ff
     - 3.6 V
     - 0 C
     - bcs
   * - sf, fs
     - sf, fs
     - 3.3 V
     - 27 C
     - typical
   * - tt_wcs, tt_bcs
     - tt
     - 3.3 V
     - 27 C
     - wcs, bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - 0 C
     - bcs

Slow and cold at 3.0 V with worst-case passives is the locked ss_cold corner,
so it runs in CI already.

Results
-------

From one ``make crossed`` of this tree on 2026-12-21, after the repairs of
the third review (request gates, dump switch, CC-PGA reset trim), with the
CC-PGA extracted from its layout and the other leaf cells as schematic
netlists (524 s for the benches). ``modulator_step`` now runs in the loop.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst corner
   * - loop_photoreceptor
     - at least 45 deg
     - 59.1 to 61.6 deg
     - ff_cold_high
   * - loop_pga
     - at least 45 deg
     - 65.8 to 69.8 deg
     - ff_hot_low
   * - loop_modulator
     - at least 45 deg
     - 78.7 to 80.8 deg
     - ff_cold_high
   * - comparator_release
     - at most 0.33 us
     - 0.261 to 0.305 us at six corners; no figure at ff_cold_high
     - tt_wcs; ff_cold_high, no figure
   * - modulator_residue
     - at most 1 %
     - 0.077 to 0.136 % at six corners; no figure at ff_cold_high
     - ss_cold_bcs; ff_cold_high, no figure
   * - pga_reset_margin
     - at least 1.3
     - 1.69 to 3.16
     - ff_hot_low
   * - function_crossed, function_overlaps
     - at least 2 events, 0 overlaps
     - 4 to 5 events and 0 at six corners; no figure at ff_cold_high
     - ff_cold_high, no figure

The reset margin at ff_hot_low, the tightest crossing, rose from 1.45 to
1.69, because the retrimmed reset switch leaves the CC-PGA a smaller step
to settle from.

Failures
--------

At ff_cold_high both ``function`` (0.16 ms, before its light step) and
``modulator_step`` (0.21 ms) stopped with "timestep too small", which we
take for the Newton failure of the design failure note "Event transients
stop with timestep too small". ``function`` at sf, which stopped in the run
before the repairs, now finishes. Both cases stand in the pending list.
