Model records
=============

Records that are too long for CI run on the channel model
(``model/kasdel_channel.va``) instead of the transistors. The model's
parameters are fitted at tt from block runs by the ``model_sine`` bench, and
its theta is measured on the model's own exponential ramp. The photocurrent
is a sinusoid in ln(photocurrent) around 100 pA in the high range. Events are
counted over four periods after one settling period and compared with
4Af/theta, where A is the amplitude, f the frequency and theta the harmonic
mean of the ON and OFF thresholds.

``make model-records`` runs ``model_sine`` at tt into ``build/model_records``
and then ``benches/model_records.tcl`` on its run folder. The script takes
the fitted card from ``sine/model_params.inc`` and the theta from ``ramp/``,
and runs a copy of ``benches/model_sine.sp`` for each case with only the
amplitude and frequency changed. It uses the header, netlist and
``.spiceinit`` of that same signoff run, so every case runs with the options
and seed that the card was fitted with. The table goes to
``build/model_records/records.txt`` and each case keeps its own folder under
``build/model_records/records/``. The whole target takes about 6 CPU-minutes.

Results
-------

Every figure below is from the model, none from transistors. They come from
one ``make model-records`` of commit 7f02877 with the records script added,
on 2026-12-21 at tt, with the CC-PGA extracted from its layout and the other
cells as schematic netlists.
The model's theta was 0.9997 % (ON) and 1.0017 % (OFF), so 4Af/theta uses
1.0007 %. The case at 100 Hz and 0.2 is one run shared by both tables, and it
gives the same -2.74 % as ``model_sine`` in CI.

Event rate against frequency, at an amplitude of 0.2:

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - ON events
     - OFF events
     - Window (ms)
     - Rate (1/s)
     - 4Af/theta (1/s)
     - Error (%)
   * - 100
     - 155
     - 156
     - 40
     - 7,775
     - 7,994
     - -2.74
   * - 200
     - 155
     - 156
     - 20
     - 15,550
     - 15,988
     - -2.74
   * - 500
     - 155
     - 156
     - 8
     - 38,875
     - 39,971
     - -2.74
   * - 1000
     - 153
     - 154
     - 4
     - 76,750
     - 79,942
     - -3.99
   * - 2000
     - 145
     - 146
     - 2
     - 145,500
     - 159,885
     - -9.00
   * - 5000
     - 108
     - 108
     - 0.8
     - 270,000
     - 399,711
     - -32.45
   * - 10000
     - 59
     - 60
     - 0.4
     - 297,500
     - 799,422
     - -62.79

Event rate against amplitude, at 100 Hz:

.. list-table::
   :header-rows: 1

   * - Amplitude
     - ON events
     - OFF events
     - Window (ms)
     - Rate (1/s)
     - 4Af/theta (1/s)
     - Error (%)
   * - 0.025
     - 16
     - 16
     - 40
     - 800
     - 999
     - -19.94
   * - 0.05
     - 36
     - 36
     - 40
     - 1,800
     - 1,999
     - -9.93
   * - 0.1
     - 76
     - 76
     - 40
     - 3,800
     - 3,997
     - -4.93
   * - 0.2
     - 155
     - 156
     - 40
     - 7,775
     - 7,994
     - -2.74
   * - 0.4
     - 315
     - 316
     - 40
     - 15,775
     - 15,988
     - -1.34

The model has no CC-PGA saturation. The transistors reach it above about
+-0.5 in ln(photocurrent), so the amplitude record stops at 0.4 and must not
be extended on the model.

What the records show
---------------------

At low frequencies each half period gives about one event fewer than
2A/theta. After a turn the signal must first undo the residue left beyond
the last event and then travel a whole theta before the opposite comparator
trips. The error is therefore close to -theta/(2A) at any amplitude (-20 %,
-10 %, -5 %, -2.5 % and -1.25 % for the five amplitudes) and does not depend
on frequency up to 500 Hz.

Above 1 kHz the rate falls off because of the front end's low-pass, which is
the photoreceptor's lag at 100 pA (25.5 us, a corner at 6.2 kHz) together
with the CC-PGA's output corner at 11.5 kHz (both from the fitted card).
Worked out by hand from the card, not simulated, the attenuation of these
two poles alone predicts -4.1 %, -8.7 %, -31 % and -62.6 % at 1, 2, 5 and
10 kHz, within 1.5 points of the counts. At 10 kHz the steepest part of the
sinusoid asks for an event about every 2 us, against a handshake of about
2.6 us (the card's comparator delay, Delay1 and Delay2 and the 60 ns
acknowledge, added by hand). The
modulator keeps integrating while the handshake runs, so those events come
late rather than never, and the counts show no loss from the refractory time
in this range.
