Kasdel pixel channel datasheet
==============================

Kasdel is one pixel channel of an event-based vision sensor for low-contrast
inspection, in IHP SG13G2 with sg13_hv MOS at 3.3 V. It takes the
photocurrent of one photodiode and sends an ON or an OFF request to the
periphery each time the logarithm of that current has moved by one contrast
threshold theta since the last event. In the high range theta is about 1 %,
and in the wide range about 8 %. The encoder is an in-pixel asynchronous delta
modulator: each event subtracts a fixed charge from the modulator's virtual
ground instead of resetting it, so no signal is lost while a request is
served. The periphery's four-phase acknowledge (``rtl/aer_ack.sv``) is part of
the IP as synthesisable logic.

Every figure below names the run that made it and whether it comes from the
transistors or from the Verilog-A model. "Transistors" means the channel with
the CC-PGA extracted from its layout and the other five cells as schematic
netlists with estimated wire loads. The CC-PGA is the only block drawn so far.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V and ground; the substrate is ``vss``
   * - ``pd``
     - inout
     - photodiode cathode (the photodiode is outside the IP)
   * - ``vb_pr``, ``vcas``, ``vfb``
     - in
     - photoreceptor load, cascode and feedback-gate biases
   * - ``vb_sf``, ``vb_pga``, ``vb_dm``, ``vb_cmp``
     - in
     - follower, CC-PGA, modulator and comparator biases
   * - ``vb_d1``, ``vb_d2``
     - in
     - starving biases of Delay1 and Delay2
   * - ``vref``, ``vrefh``, ``vrefl``
     - in
     - vdd/2 and vdd/2 plus or minus vtheta
   * - ``gain``
     - in
     - 1 selects the high range (36 dB), 0 the wide range (18 dB); change it
       only while ``rst`` is held
   * - ``rst``
     - in
     - periphery reset, active high; the channel stretches it internally, so
       a pulse of a few clocks leaves the CC-PGA settled once the
       photoreceptor has settled (see Power-up)
   * - ``ack_n``
     - in
     - acknowledge from the periphery, active low
   * - ``req_on_n``, ``req_off_n``
     - out
     - requests, active low, never both at once

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 70 C
   * - Threshold vtheta
     - 326 mV (180 mV gives a finer theta, see the stretch rows)
   * - Background photocurrent
     - 100 pA to 10 nA
   * - Periphery clock
     - 50 MHz, which may stop between events
   * - Bias currents
     - 18 to 100 nA into the diodes of a shared generator (table below)

The corners used for every figure are tt (3.3 V, 27 C), ss_cold (slow MOS,
3.0 V, 0 C, worst-case passives), ss_hot (slow MOS, 3.0 V, 70 C) and ff_hot
(fast MOS, 3.6 V, 70 C, best-case passives).

Every bias pin is the gate of a diode-connected sg13_hv device in a shared
generator, fed with the current below, and the channel's devices mirror it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Current
     - Diode (W x L)
   * - ``vb_pr``
     - 20 nA
     - pFET from vdd, 0.5 x 20 um, decoupled to vdd (see Power-up)
   * - ``vb_sf``
     - 20 nA
     - pFET from vdd, 1 x 40 um
   * - ``vb_dm``
     - 80 nA
     - pFET from vdd, 2 x 4 um
   * - ``vb_cmp``
     - 30 nA
     - pFET from vdd, 1 x 4 um
   * - ``vfb``
     - 20 nA
     - nFET to vss, 2 x 40 um
   * - ``vcas``
     - 100 nA
     - nFET to vss, 0.5 x 20 um
   * - ``vb_pga``
     - 20 nA
     - nFET to vss, 1 x 4 um
   * - ``vb_d1``
     - 36 nA
     - nFET to vss, 0.5 x 2 um
   * - ``vb_d2``
     - 18 nA
     - nFET to vss, 0.5 x 2 um

Note that ``vfb``, although it drives the gate of the photoreceptor's
feedback pFET (source on ``vpr``), must come from an nFET diode to vss. At
1 nA and tt the nFET diode puts ``vfb`` at 0.63 V, ``vpr`` at 1.12 V and
``vsf`` at 1.73 V. With a pFET diode from vdd instead (3 x 3 um, 20 nA),
the usual mirror for a pFET gate, ``vfb`` sits at 2.69 V, ``vpr`` at 3.18 V
and ``vsf`` at the supply, so the follower has no headroom and the front end
does not work. Both sets of figures come from the ``power`` deck run by hand
on the tree of commit d2dba80, once as it is and once with that diode
swapped (transistors, CC-PGA extracted).

Power-up
--------

Start-up is characterised by the start-up row: the supply, the references
and every bias current ramp from 0 V in 10 us, ``rst`` is held to the end of
the ramp, and the photocurrent is 1 nA in the wide range.

At 100 pA in the high range the photoreceptor settles more slowly than the
reset stretch. The CC-PGA passes the rest of that settling on at its
high-range gain, and the modulator, whose reset ends 31 to 39 us after the
CC-PGA's, passes on what is left of it then as OFF events. The table gives
the figures after a 1 us ramp of the supply, the references and every bias
current, with ``rst`` released 20 us after the ramp began and the light
constant.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - End of the stretched CC-PGA reset after power-up (us)
     - 97
     - 102
     - 88
     - 89
   * - CC-PGA output 1 ms after power-up, from vref (mV)
     - +57
     - +38
     - +227
     - +111
   * - Stray OFF events, all within 0.3 ms of power-up
     - 1
     - 0
     - 6
     - 2

These figures were taken with bias lines that carry no capacitance, so
``vb_pr`` follows vdd while the supply rises. Capacitance from ``vb_pr`` to
vss lets the photoreceptor's load conduct far more than its bias current
during the ramp, and at 100 pA the CC-PGA output can then stay at its low
rail, with no event, until the next reset. Decouple ``vb_pr`` to vdd, by
several times its capacitance to vss.

With bias lines without capacitance, a 10 us ramp with the same release
gave the same stray events and offsets within 7 mV. A step of +0.05 in
ln(photocurrent) at 2 ms and back 0.5 ms later then gave 3 to 5 ON and 3 to
5 OFF events, none of the wrong polarity. A second reset of 60 ns once the
light had been steady (1 ms after power-up) brought the CC-PGA output to
0.3 to 5.0 mV below vref, and no stray event followed it. So give the
channel a second reset 1 ms after power-up, with the light steady.

These figures come from hand runs of a copy of the start-up deck changed to
that sequence, which is not a project bench, with ``signoff sim`` on the
tree of commit d2dba80 at the four corners (transistors, CC-PGA extracted).
The effect of capacitance on ``vb_pr`` was not simulated here: it comes
from runs reported in an issue, which the design failure note "Stray OFF
events after power-up at 100 pA" describes.

Performance
-----------

All figures in this section come from the whole ``signoff run
signoff/kasdel.toml`` inside the clean-clone ``.ci/run`` of commit af5514d
on 2026-12-21 (called "the CI run" below). Units are those of the limit
column. For the model rows the figure is the model's theta minus the
transistors' theta, in percent of the latter, both from the same bench run at
that corner.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - From
   * - High-range theta ON
     - 0.6 to 1.6 %
     - 1.011
     - 1.111
     - 0.854
     - 0.879
     - transistors
   * - High-range theta OFF
     - 0.6 to 1.6 %
     - 1.012
     - 1.106
     - 0.849
     - 0.893
     - transistors
   * - Wide-range theta ON
     - 5 to 13 %
     - 7.39
     - 8.16
     - 6.24
     - 6.41
     - transistors
   * - Wide-range theta OFF
     - 5 to 13 %
     - 7.75
     - 8.50
     - 6.58
     - 6.77
     - transistors
   * - Front-end noise at vpr, 1 to 300 Hz, 1 nA, high range (.noise estimate)
     - at most 100 uV rms
     - 45.9
     - 42.5
     - 68.5
     - 77.2
     - transistors
   * - Ramp 1 nA to 10 nA in 2 ms, ON count against ln(10)/theta_on
     - within 10 %
     - +3.84
     - +3.32
     - +2.03
     - +1.96
     - transistors
   * - The same ramp, OFF events
     - 0
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - Model high-range theta ON against the transistors
     - within 10 %
     - -0.79
     - -0.61
     - -2.14
     - -0.96
     - model and transistors
   * - Model high-range theta OFF against the transistors
     - within 10 %
     - -1.61
     - -1.67
     - -2.84
     - -2.59
     - model and transistors
   * - Photoreceptor loop phase margin (100 pA to 10 nA)
     - at least 45 deg
     - 60.6
     - 61.4
     - 62.1
     - 59.9
     - transistors
   * - CC-PGA loop phase margin, both ranges
     - at least 45 deg
     - 68.1
     - 69.8
     - 69.6
     - 66.1
     - extracted CC-PGA
   * - Modulator loop phase margin
     - at least 45 deg
     - 79.4
     - 78.9
     - 80.3
     - 80.1
     - transistors
   * - Start-up: events for +0.4 and back after 5 ms
     - at least 2
     - 5
     - 4
     - 6
     - 5
     - transistors

Rows at one condition only:

.. list-table::
   :header-rows: 1

   * - Requirement
     - Limit
     - Result
     - From
   * - Static power, no events, photocurrent excluded, 3.3 V, 27 C, tt
     - at most 1.5 uW
     - 0.847 uW
     - transistors
   * - High-range spread of theta over 30 mismatch samples, tt
     - at most 0.25 (sigma/mean)
     - no figure from signoff, because sample 28 stops with "timestep too
       small"; 0.016 (ON) and 0.017 (OFF) over the 29 that finish, computed
       outside signoff from their own figures
     - transistors
   * - Stretch: high-range theta at a 180 mV threshold, tt
     - 0.4 to 0.65 %
     - 0.552 % (ON), 0.562 % (OFF)
     - transistors
   * - Stretch: model event rate for a 100 Hz sinusoid of amplitude 0.2,
       against 4Af/theta, tt
     - within 10 %
     - -2.74 %
     - model

The decade light step (1 nA to 10 nA and back in 1 us, wide range) is not
handled yet. The channel sends 25 to 32 % fewer events than
ln(10)/theta at every corner, because the modulator saturates and no slope
limit sits ahead of it (own rows ``step_decade_up`` and ``step_decade_down``,
open). The step of the modulator output when the dump switch opens is within
5 mV at tt (-3.7 mV) but reaches +13.0 mV at ss_hot and -6.2 mV at ff_hot.
Both are listed in ``signoff/pending`` with the other open items.

Curves
------

.. figure:: theta.png

   Theta at the four corners in both ranges, ON and OFF, with the limits.
   Transistors, the CI run.

.. figure:: noise.png

   Front-end noise density referred to the photoreceptor output, 1 nA
   background, high range, at the four corners. Transistors, a ``.noise``
   estimate (ngspice has no periodic noise analysis), the CI run.

.. figure:: loops.png

   Loop gain and phase of the three feedback loops at tt: the photoreceptor
   at 100 pA loaded by the follower, the CC-PGA in the high range loaded by
   the modulator input (extracted from its layout), and the modulator
   amplifier with its capacitors and both comparators. Transistors, the CI
   run.

.. figure:: model_sine.png

   The model's modulator output and its ON and OFF requests for a sinusoid of
   amplitude 0.2 in ln(photocurrent) at 100 Hz around 100 pA, high range,
   over the four periods that ``model_sine`` counts (155 ON and 156 OFF
   events, 7.78 events per ms against 4Af/theta = 7.99 per ms with the model's own theta of 1.00 %). Model with the parameters
   fitted at tt, the CI run.

.. figure:: cc_pga_layout.png

   The CC-PGA layout (see the CC-PGA layout document).

The four plots above are drawn by ``doc/plots.tcl`` (``make plots
RUN=<run folder>``, gnuplot) from the CI run's folder; the layout picture is
drawn by ``make picture``. They are generated files.

Leakage
-------

The CC-PGA's pseudo-resistor does not carry enough current to hold its
output against the junction leakage of its summing node at any corner, and
the modulator's does not at 70 C. The
``leakage`` bench holds each summing node to its output at the operating
point, reads the leakage and the pseudo-resistor's conductance, and works
out where the output would settle and how fast the modulator output drifts.
No bench runs for the seconds these take, so these are computed, not
simulated, figures. They come from ``signoff sim signoff/kasdel.toml
leakage`` on the tree of commit 92b8882, 2026-12-21 (transistors, CC-PGA
extracted); no circuit, bench part or model has changed since. The bench is not part of the CI run because no row uses it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - CC-PGA summing-node leakage (fA, into the node positive)
     - -1.70
     - -0.54
     - -0.68
     - +8.26
   * - CC-PGA pseudo-resistor and open reset switch (S)
     - 1.46e-15
     - 1.50e-15
     - 1.25e-15
     - 1.63e-15
   * - CC-PGA settled output offset (mV)
     - +1158
     - +358
     - +545
     - -5052
   * - Modulator summing-node leakage (fA)
     - +0.23
     - -0.15
     - +40.2
     - +144.9
   * - Modulator output drift (V/s), leakage over its 11 to 12 fF feedback
     - -0.020
     - +0.012
     - -3.26
     - -13.8
   * - Background event rate (events/s), drift over vtheta (326 mV), which
       stands for the loop's delta (within 3 % of it at tt)
     - 0.06
     - 0.04
     - 10.0
     - 42.2

The background rate counts only the modulator's own leakage. The modulator,
which has no reset in normal operation, would drift at 3.3 to 13.8 V/s at
70 C from its own leakage, 10 to 42 OFF events per second. Most
of the modulator's leakage at ff_hot comes from the pFETs of S0 and of the
reset switch (about 69 and 64 fA) and the rest from the pseudo-resistor's
middle node. These figures are larger than the design review's estimate of
up to 13 fA and 1.3 V/s.

The whole channel was also run at constant light for 300 ms, which shows
the first part of these walks but not where they end. The table gives the
slope of vpga from 2 ms to 299 ms and the OFF events after the second reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - CC-PGA output walk (V/s)
     - +0.168
     - -0.063
     - +0.307
     - -1.087
   * - The same from the table's leakage over the 4.1 fF of one
       1.6 x 1.6 um cap_cmim unit (V/s, computed)
     - +0.41
     - +0.13
     - +0.17
     - -2.0
   * - OFF events in 299 ms (none of them ON)
     - 2
     - 0
     - 6
     - 0

The CC-PGA output walks at every corner, and the modulator passes the walk
on with its gain of 16 as events of one polarity, one every 143 ms at tt
and every 43 ms at ss_hot. At ss_cold and ff_hot the modulator output
moved +0.82 and +0.73 V/s without reaching vrefh in the run. The walks do
not match the computed figures, which differ by up to 2.5 times and have
the other sign at ss_cold, so the settled offsets in the first table are
not confirmed in the channel. At ff_hot the CC-PGA's walk works against the
modulator's own drift.

The 300 ms runs are hand runs of a copy of the start-up deck, which is not
a project bench, with ``signoff sim`` on the tree of commit d2dba80
(transistors, CC-PGA extracted): 100 pA, high range, 10 us supply ramp,
``rst`` released at 20 us, a second reset of 60 ns at 1 ms, a 1 us maximum
step and ``.options gmin=1e-15``. ngspice's default gmin gave the same
slopes within 0.1 mV/s.
