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

From one ``make crossed`` of this tree on 2026-12-20, with the CC-PGA
extracted from its layout (Cc at 8 x 8 um) and the other leaf cells as
schematic netlists (166 s for the benches). ``loop_pga`` comes from a rerun
of its bench alone after its output guess was made to follow the hold's
offset (``signoff sim corners/crossed.toml loop_pga``), because the first
run found no operating point at +0.9 V at sf.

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
     - 65.7 to 69.7 deg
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
     - 1.45 to 2.82
     - ff_hot_low
   * - function_crossed, function_overlaps
     - at least 2 events, 0 overlaps
     - 3 to 4 events and 0 at six corners; no figure at sf
     - sf, no figure

The first run, on the schematic netlists with estimated wire loads, missed
the reset margin at ff_hot_low: the CC-PGA took 55.0 us to settle there and
the handshake's starved delay stretched the reset to only 57.7 us (1.05).
With the drawn CC-PGA and its larger Cc the same stretch covers 39.7 us of
settling (1.45), so the case passes without a longer stretch. It stays the
tightest crossing, because the stretch runs fastest with fast transistors
and heat while the reset switch has the least gate drive at 3.0 V.

Failures
--------

``function`` at sf stopped with "timestep too small" at 74 us, before its
light step, which we take for the Newton failure of the design failure note
"Event transients stop with timestep too small". On the schematic netlists
the same bench had finished at sf and stopped at tt_wcs instead. It stands
in the pending list with the other runs that stop.
