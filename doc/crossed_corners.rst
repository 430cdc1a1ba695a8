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

From one ``make crossed`` of this tree on 2026-12-20, on the schematic
netlists of the leaf cells (1 min 21 s of wall time, 8 CPU-minutes).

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
     - 51.0 to 55.7 deg
     - ff_hot_low
   * - loop_modulator
     - at least 45 deg
     - 79.5 to 82.5 deg
     - ff_cold_high
   * - comparator_release
     - at most 0.33 us
     - 0.223 to 0.254 us
     - ff_hot_low
   * - modulator_residue
     - at most 1 %
     - 0.13 to 0.37 %
     - ff_hot_low
   * - pga_reset_margin
     - at least 1.3
     - 1.05 at ff_hot_low, 1.64 to 2.36 elsewhere
     - ff_hot_low, missed
   * - function_crossed, function_overlaps
     - at least 2 events, 0 overlaps
     - 3 to 4 events and 0 at six corners; no figure at tt_wcs
     - tt_wcs, no figure

Failures
--------

The CC-PGA reset stretch is too short at ff_hot_low. There the CC-PGA takes
55.0 us to settle from 0.9 V away (35.5 to 42.2 us at the other crossings)
while the handshake's starved delay stretches the reset to only 57.7 us, so
the margin is 1.05 against 1.3. The locked ff_hot corner, with the same
transistors at 3.6 V, gives 1.40. The fix is a longer stretch at the fast
corner, and the case will be kept as a row at 3.0 V. It is not mended yet
and stands in the pending list.

``function`` at tt_wcs stopped with "timestep too small" at 83 us, before
its light step, which we take for the Newton failure of the design failure note
"Event transients stop with timestep too small". It stands in the pending
list with the other runs that stop.
