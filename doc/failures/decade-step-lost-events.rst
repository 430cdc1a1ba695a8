Decade light step loses events
==============================

A step from 1 nA to 10 nA in 1 us, in the wide range, should give
ln(10)/theta_on ON events, about 27 at tt. The channel sends 19 to 24 ON
events at the four corners (20 at tt) and 15 to 19 % too few OFF events on
the way back (own rows ``step_decade_up`` and ``step_decade_down``, -20 to
-29 % and -15 to -19 % in the whole run of 2026-12-20 with the drawn
CC-PGA).

Cause: the front end passes the step in a few microseconds. The CC-PGA
output moves about 0.7 V, which the modulator would amplify to more than
10 V, so its output sits at a rail and its virtual ground leaves vref.
Each Crst dump then lands on a virtual ground that is away from vref in the
direction of the signal and carries more than one delta, and the modulator
needs fewer events to come back. The rule that would keep every delta equal
is a signal slope at the modulator input under one delta (about 20 mV at the
CC-PGA output) per event cycle of 2 to 3 us, about ten times slower than
the CC-PGA output slews now. That slope limit is not designed yet.

Attempts, each a ``signoff sim`` of ``step_decade`` at tt on 2026-12-20
with the CC-PGA's schematic instead of its layout (the drawn cell has no
room for a larger load capacitor yet), against -27.8 % up and -18.6 % down
for the same schematic unchanged:

.. list-table::
   :header-rows: 1

   * - Change
     - Up
     - Down
   * - Delay1 bias 36 nA to 72 nA, so each event cycle is shorter
     - -24.2 %
     - -18.6 %
   * - CC-PGA load CL from 14 x 14 um to 20 x 20 um, about twice the
       capacitance, to slow the output
     - -20.5 % (175 ns step, because with 200 ns the run stopped at 1.12 ms)
     - -18.4 %
   * - both
     - no figure: stopped with "timestep too small" at 1.37 ms (200 ns) and
       1.95 ms (175 ns)
     - no figure

Neither comes near the 10 % of the row, and neither moves the OFF count.
The shorter cycle only helps while the output is still in range, and twice
the load halves a slew that has to fall by ten times. A slope limit of
that size belongs in the CC-PGA's output stage or in a dedicated stage
ahead of the modulator, and it must not slow the contrast-threshold ramps,
whose slope is far below it.

The bench stepped from 0.41 nA rather than 1 nA until 2026-12-21, because
its theta ramps ended below their start. It now ramps up from 1 nA and back,
so the step goes from 1 nA to 10 nA as its rows say. With the repaired
deltas the CI run of 2026-12-21 gives -25.4 to -32.0 % up and -25.9 to
-31.8 % down, the worst at ff_hot, so the rows stay open.
