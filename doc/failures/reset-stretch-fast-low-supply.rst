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

What mended it: the drawn CC-PGA got a larger Cc (8 x 8 um instead of
6.5 x 6.5 um), because on the extracted layout its reset loop rang (design
failure note "CC-PGA rings in reset after extraction"). With it the CC-PGA
settles in 39.7 us at this crossing and the same 57.7 us stretch gives 1.45
(``make crossed``, extracted CC-PGA, 2026-12-20). It is still the tightest
case. A longer stretch (a larger stretch capacitor) would add margin
everywhere, but it also lengthens the stretch at ss_cold, so the
``pga_reset``, ``function`` and ``startup`` timings would have to move with
it. We have not made that change.
