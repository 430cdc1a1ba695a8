CC-PGA reset stretch short at fast, hot and 3.0 V
==================================================

The handshake cell stretches every periphery reset into a CC-PGA reset that
must last at least 1.3 times the CC-PGA's settling from 0.9 V away. At the
locked corners it does (1.40 at ff_hot, 3.6 V). At the crossed corner of fast
transistors, 70 C and 3.0 V it does not: the CC-PGA needs 55.0 us there
(35.5 to 42.2 us at the other crossed corners) and the stretch lasts 57.7 us,
a margin of 1.05 (``make crossed``, schematic, 2026-12-20).

Cause: the stretch is a current-starved delay, which runs fastest with fast
transistors and heat, while the CC-PGA settles slowest at the low supply,
where its reset switch has the least gate drive.

Fix, not made yet: a longer stretch at the fast corner (a larger stretch
capacitor, about 1.4 times, which also lengthens the stretch at ss_cold from
84 us to about 118 us, so the ``pga_reset`` and ``startup`` timings must be
checked), or a reset switch whose drive depends less on the supply. Either
changes the channel's netlist and so every event bench's time steps (see the
design failure note "Event transients stop with timestep too small"). The
case will then be kept as a row at 3.0 V.
