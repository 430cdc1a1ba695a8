Design review
=============

The channel plan was reviewed before the design by reviewers who had no part
in it, and once more later by reading the plan and the requirements. The table
keeps each fault that held, in our words, with its fix and the run that covers
it. "Result" gives the figures of the whole ``signoff run`` in the CI run
of commit af5514d on 2026-12-21, with the CC-PGA extracted from its layout
and the other cells as schematic netlists, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - With no CC-PGA reset the supply ramp leaves the summing node where charge
       puts it, the wide-range output rails at some corner, and a +0.4 step
       after start-up gives no event.
     - fatal
     - Reset switch across the CC-PGA feedback, closed while ``rst`` is high.
     - ``startup`` at every corner, wide and high range
     - 4 to 6 events for the +0.4 step after the supply ramp, every corner, met
   * - 2
     - An exponential pseudo-resistor leaks about 5 pA with the 0.55 to 0.8 V
       that the 1 to 10 nA ramp leaves across it, so a third of the ON events
       are lost and OFF events follow.
     - fatal
     - Saturating pair of diode-connected pFETs with bulk at vdd.
     - ``ramp`` at every corner; ``loop_pga`` prints the current at +-0.9 V
     - pair current 0.0013 pA at tt and 0.0015 pA at ff_hot (limit 0.3 pA);
       ``ramp`` 1.9 to 3.8 % and no OFF event, met
   * - 3
     - At 100 pA the photoreceptor loop has about 15 degrees of margin with the
       bench photodiode.
     - fatal
     - Damping capacitor of about 64 fF from vpr to the photodiode node.
     - ``loop_photoreceptor`` at 100 pA, 1 nA and 10 nA, one bias set
     - 59.9 degrees at ff_hot, worst of the four corners (see also 23)
   * - 4
     - Theta ramps sized to the slowest high-pass lose signal to the shortest
       one, so theta_high reads 20 to 50 % high.
     - serious
     - Ramps of 0.485 ms in the high range and 0.46 ms in the wide range
       (1 ms before the third review), far under 1 % of the shortest
       high-pass time constant (CC-PGA corner 0.04 to 0.09 Hz); the CC-PGA
       excursion is printed. They span 4 to 6 events each way instead of
       the plan's 12 intervals, to hold the CPU budget, which moved theta by
       0.1 % at most; theta comes from 2 or more intervals after the first
       event, whose interval still holds the front end's lag.
     - ``theta_high``, ``theta_wide`` print ``pga_excursion_mv``
     - theta_high 0.85 to 1.11 %, theta_wide 6.24 to 8.50 %, all met; CC-PGA
       excursion 138 to 172 mV in the high range; the model rows at
       ss_hot and ff_hot, -2.8 % at worst, met
   * - 5
     - The CPU budget does not close with a free-running bench clock.
     - serious
     - Clock only while a request, the acknowledge or a reset is pending; runs
       sized by events; CPU time of every run kept in the CPU table.
     - the CI run and the CPU table
     - see the CPU table ("CPU time of the CI run")
   * - 6
     - The modulator does not settle in the product's short phi_s, and a slow
       bench clock would hide it.
     - serious
     - Residue budget of 1 % of delta at the end of the shortest phi_s; benches
       clock the periphery at 50 MHz.
     - ``modulator_step`` prints ``crst_residue_pct``; theta benches at ss_hot
     - 0.057 to 0.118 % in the loop, ff_hot the worst corner (own row
       ``modulator_residue``): met
   * - 7
     - Counting ramp events "until settled" catches the OFF events of the
       CC-PGA relaxing tens of milliseconds later.
     - minor
     - Count over the ramp and 1 ms after it.
     - ``ramp_no_off``
     - 0 OFF events at every corner, met
   * - 8
     - 70 dB of CC-PGA gain misses the 2 % gain error with a noise gain of 73.
     - minor
     - At least 76 dB at ss_hot, the parked 7 Cu counted.
     - ``loop_pga`` prints ``opamp_gain_db``
     - 111.7 to 112.0 dB at every corner, ss_hot included (see 18)
   * - 9
     - Switching from wide to high range multiplies the stored signal by eight.
     - minor
     - Gain changes only under reset.
     - ``startup`` case with a gain change under reset
     - no event from the reset with the gain change to the next step, 2 to 4 events for the high-range step after it, every corner, met
   * - 10
     - A reset inside a handshake dumps a delta that no event reports.
     - minor
     - ``rst`` holds phi_h, phi_l and phi_s low; the next event recharges Crst.
     - ``startup`` case with a reset inside a handshake
     - 2 to 3 events for the step after a reset that lands in a handshake (phi_s high, ack_n low), every corner, met
   * - 11
     - A decade light step in the wide range asks the modulator for ten times
       its swing; while its output sits at a rail, each Crst dump carries more
       than one delta and about a third of the events are lost.
     - serious
     - Not fixed yet. The rule for the design: the signal slope at the
       modulator input must stay under one delta per event cycle. Three
       attempts (design failure note "Decade light step loses events") got
       the ON count to -20.5 % at best.
     - own rows ``step_decade_up`` and ``step_decade_down``
     - -28.6 to -32.1 % and -21.8 to -28.8 % against 10 %: missed, listed
       (more events lost now that the deltas are equal)
   * - 12
     - A channel reset leaves the modulator output at a rail and charge on its
       virtual ground that nothing clears, so a burst of false OFF events
       follows under constant light.
     - serious
     - Reset switch across the modulator's Cfb and a switch that ties the Crst
       plate to vref, both on ``rst_dm``, released 31 to 39 us after the
       CC-PGA reset (see 27).
     - own rows ``startup_quiet_after_gain`` and ``startup_quiet_after_reset``
     - no event at constant light after either reset, every corner, met
   * - 13
     - A periphery reset of five clocks leaves the CC-PGA at a rail.
     - serious
     - The handshake cell stretches the CC-PGA reset to 68 to 82 us whatever
       the width of ``rst``.
     - ``startup`` runs its later resets at 100 ns; own row
       ``pga_reset_margin``
     - stretch 2.06 to 3.02 times the settling (see 21); ``startup`` after
       the 100 ns resets: 2 to 4 events for the high-range step, met
   * - 14
     - The bench photodiode (dantenna) leaked 23 to 162 pA through its
       breakdown fit, against the 100 pA background, which cut the contrast
       gain and made theta_high read high.
     - fatal
     - Bench photodiode is the kit's ddnwpsub of 10 x 10 um.
     - own row ``photodiode_dark`` (at most 3 pA); ``loop_photoreceptor``
     - 1.98 to 2.50 pA, met; vpr moves 39.6 mV per e-fold at 100 pA at tt
       (``loop_photoreceptor``)
   * - 15
     - Both request latches set within one time step with no input edge, and
       the periphery then hung.
     - fatal
     - Request gates behind cross-coupled NORs, so both requests set is no
       state of the cell; the periphery acknowledges two requests together and
       flags the error.
     - own rows ``*_overlaps`` in every event bench
     - 0 in every event bench at every corner
   * - 16
     - A comparator still tripped when phi_s falls sends a second event.
     - serious
     - Clamped first stage and a pull-up that runs only while tripped; Delay2
       at least three releases.
     - own row ``comparator_release``; own rows ``theta_*_wrong_*``
     - release 0.28 to 0.32 us in the loop against Delay2 of 0.99 to 1.18 us
       (Delay2 from a rerun of the ``function`` deck at each corner with
       the phases saved, 2026-12-20), met; no event of the wrong polarity in any theta ramp at any
       corner
   * - 17
     - The bench reset ran the clock for 256 cycles, and each event cost about
       265 points, most of them while the clock ran.
     - serious
     - Bench reset of three clocks; the clock reaches the analog side once a
       period; smaller handshake (82 transistors instead of 116).
     - the CPU table ("CPU time of the CI run")
     - the reset now costs almost nothing and an event about 400 points, but
       the event benches need a 200 ns maximum step against Newton
       divergence (175 ns in ``startup``), so a run takes 1.2 to 7.0
       minutes (listed as ``cpu_budget``)
   * - 18
     - ``loop_pga`` at ss_hot found no true operating point.
     - serious
     - A bench fault: the copy of the pseudo-resistor beside the cell stopped
       Newton. The bench now measures the cell's own pseudo-resistor through
       its DC hold and checks each operating point.
     - ``loop_pga`` prints ``supply_na`` and ``opamp_gain_db`` at every corner
     - 61.5 to 62.4 nA and 111.7 to 112.0 dB; margin 66.1 degrees at worst,
       extracted
   * - 19
     - ``pga_reset`` and ``modulator_step`` ran in no row.
     - minor
     - Own rows for the Crst residue, the comparator release and the reset
       margin.
     - ``modulator_residue``, ``comparator_release``, ``pga_reset_margin``
     - all three met at every corner
   * - 20
     - Summing-node leakage sets where the CC-PGA output settles and drifts
       the modulator at 70 C.
     - minor
     - Stated in the datasheet at every corner, from the new ``leakage``
       bench.
     - datasheet, ``leakage`` (``signoff sim`` by hand; no row uses it)
     - larger than estimated: at 70 C the modulator's summing node leaks 40
       to 145 fA and its output drifts 3.3 to 13.8 V/s, 10 to 42 background
       OFF events a second (computed); in 300 ms of the whole channel at
       constant light (by hand) vpga walked at -1.09 (ff_hot) to +0.31 V/s
       (ss_hot) at every corner, and 2 (tt) and 6 (ss_hot) OFF events
       followed; listed as ``modulator_highpass`` and
       ``pga_settled_output``
   * - 21
     - The plan had no reset stretch, so a short periphery reset would leave
       the CC-PGA unreset.
     - fatal in the plan
     - Stretch of at least 1.3 times the CC-PGA settling. The settling grew to
       46 to 49 us at 70 C, so the stretch capacitor was enlarged. On the
       extracted CC-PGA the reset loop rang, so Cc was enlarged as well
       (design failure note "CC-PGA rings in reset after extraction").
     - own row ``pga_reset_margin``; ``make crossed`` at 3.0 V and 70 C
     - 2.06 (ff_hot) to 3.02 (ss_cold), met; 1.69 at the fast, hot and 3.0 V
       crossing
   * - 22
     - Acknowledging two requests stops the hang but not a double dump.
     - serious
     - Mutual exclusion in the cell, as in 15.
     - ``*_overlaps`` rows
     - as in 15
   * - 23
     - The smaller photodiode raises the photoreceptor crossover.
     - serious
     - 55 fF cap_cmim from pd to vss inside the photoreceptor.
     - ``loop_photoreceptor`` at 100 pA, 1 nA and 10 nA
     - 59.9 degrees at worst (ff_hot, 10 nA)
   * - 24
     - A 2 pA dark-current row cannot pass because of gmin.
     - serious
     - Own row at 3 pA.
     - ``photodiode_dark``
     - 2.50 pA at worst, met
   * - 25
     - ``ramp`` at 265 points an event would pass its CPU budget.
     - serious
     - As in 17.
     - the CPU table ("CPU time of the CI run")
     - ``ramp`` takes 311 to 420 s, over the plan's budget (listed as
       ``cpu_budget``); the whole run 184.3 CPU-minutes, over the 183 of
       the rules, and 172.0 for the same simulations an hour before on a
       faster machine (177.8 to 194.0 before the event benches were
       shortened)
   * - 26
     - The dump leaves charge on the virtual ground. Each ON dump moved vdm
       by -368 mV and each OFF dump by +456 mV at tt, because the nFET dump
       switch put most of its channel charge on vg and the half-size dummy
       took back only half, so theta OFF read 1.25 times theta ON.
     - serious
     - Complementary dump switch with its own gate drivers, no dummies
       (design failure note "Dump switch leaves charge on the virtual
       ground"); ``modulator_step`` measures in the loop.
     - own rows ``theta_high_symmetry`` and ``modulator_dump_step``
     - theta OFF over theta ON 0.994 to 1.015 at the four corners
       (1.25 before), met; the step of vdm when phi_s
       opens -6.2 to +13.0 mV (-3.7 mV at tt) against +-5 mV, missed at three corners (listed)
   * - 27
     - One OFF event at constant light after every bench reset at 100 pA in
       the high range, because the modulator reset was released while the
       CC-PGA still settled from its 66 mV reset step.
     - serious
     - CC-PGA reset switch and dummy trimmed on the extracted layout; the
       modulator reset released 31 to 39 us after the CC-PGA's (design
       failure note "False OFF event after a reset").
     - own rows ``theta_high_quiet``, ``theta_high_quiet_drift``,
       ``modulator_reset_delay`` and their sample rows
     - no event before the ramp and vdm's drift 2.48 to 3.49 mV at every
       corner, met; CC-PGA reset step -6.0 to +0.5 mV in ``pga_reset``
       and -5.1 to +0.8 mV in the channel (by hand, see the note); modulator reset
       released 6.3 to 55 times the CC-PGA's settling after it, met; in
       the 29 samples that finish no event and 0.5 to 17.1 mV (1 stops,
       listed)
   * - 28
     - A request latch set with nothing driving it in 4 of the 30 mismatch
       samples, because each idle latch had two stable states.
     - serious
     - Request gates without a hold path, cleared until ``rst_dm`` falls
       (design failure note "Request latches with two idle states").
     - own rows ``theta_high_wrong_on_samples``,
       ``theta_high_wrong_off_samples`` and ``theta_high_overlaps_samples``
     - 0 wrong-polarity events and 0 overlaps in each of the 29 samples
       that finish; sample 28 stops and gives no figure (listed)
   * - 29
     - The spread rows had no figure from the sign-off, because 6 of the 30
       samples stopped with "timestep too small".
     - serious
     - Every attempt recorded in the design failure note "Event transients
       stop with timestep too small".
     - ``spread_high_on``, ``spread_high_off``
     - 29 of 30 samples finish, sigma/mean 0.016 (ON) and 0.017 (OFF)
       over them, computed outside signoff; sample 28 stops (listed after
       nine recorded attempts, one of which got all 30 through while the
       typical run stopped)
   * - 30
     - The modulator amplifier's offset (vg 10.5 mV below vref) used most of
       the symmetry window.
     - serious
     - Pair and mirror of equal units; offset and dump step budgeted
       together.
     - own rows ``modulator_dump_offset`` and ``theta_high_symmetry``
     - vg - vref at the dump -2.2 to -3.0 mV at the four corners, met; sigma about 3.7 mV estimated
       from the kit's mismatch figures against the plan's 2 mV (listed);
       theta OFF over theta ON 0.947 to 1.060 in the samples that finish
   * - 31
     - A quiet-window count could pass with the fault still there, because
       the ramp started 50 to 85 us after the modulator reset.
     - serious
     - The ramp starts 300 us into the run, over 100 us after ``rst_dm``
       falls in every corner and sample, and vdm's drift is printed.
     - own rows ``theta_high_quiet_window`` and
       ``theta_high_quiet_drift`` and their sample rows
     - 182 to 201 us at the corners and 129 to 225 us in the 29 samples
       that finish, met; drift as in 27
   * - 32
     - A reset inside a handshake could send an event with nothing
       subtracted, because the latches were cleared only while ``rst`` was
       high.
     - minor
     - Latches, Delay1 and phi_s cleared until ``rst_dm`` falls.
     - ``startup_quiet_after_reset`` now counts from the reset itself
     - no event from either 100 ns reset to the next light step at any
       corner, met
   * - 33
     - One Delay1 gates both latches, so the other polarity's latch had two
       states during every event.
     - minor
     - As in 28: no hold path, so no latch state depends on the trigger.
     - as in 28
     - as in 28
   * - 34
     - Crst's switched plate carries about 2 fF of parasitic, so the mean
       delta stayed 21 to 26 % above vtheta.
     - minor
     - Crst of 2.2 x 2.2 um, so Crst and its plate's parasitic move vdm by
       vtheta.
     - own rows ``modulator_delta_on`` and ``modulator_delta_off``
     - 319 mV ON and 317 mV OFF in the loop at tt (394 mV before), met;
       313 to 324 mV over the corners

Found in our own pass over the model change
-------------------------------------------

Not from the reviewers: reading the model change before it landed, we found
that the three loop runs that judge dumps printed neither an overlap count
nor a count of dumps of the wrong polarity, which they had skipped without
counting: ``modulator_step``, ``model_dumps`` (which the ``model_sine``
bench fits its deltas from) and the ``model`` bench's own transistor theta
run. Each now names where a dump of either polarity would be wrong and
counts the times both requests were low together over the whole run.
In ``modulator_step`` and ``model_dumps`` a dump is wrong if it is an OFF
dump while the input rises, or an ON dump from 10 us after the input turns,
past the loop's lag (the last ON dump came 1.6 to 6.6 us after the turn). In
the theta run the rule is that of the ``theta_high`` rows, from a tenth
into each ramp. ``modulator_step`` prints both counts (own rows
``modulator_wrong_dumps`` and ``modulator_step_overlaps``), and the model's
fit prints them as ``loop_wrong_dumps`` and ``loop_overlaps`` and refuses a
loop run with any. All were 0 at every corner in the CI run.
