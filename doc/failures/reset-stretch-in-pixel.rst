Reset stretch moved into the pixel
==================================

The CC-PGA needs about 38 us with its reset switch closed to come back from a
rail. A counter of 2560 periphery clocks first stretched the pixel reset, but
with the clock bridged to the analog side that cost some 10,000 time points and
a minute of CPU in every bench, over the two-minute budget. The handshake cell
now stretches the CC-PGA reset itself with a current-starved delay, now
about 75 us at tt, and releases the modulator reset 31 to 39 us later, so a periphery reset
of any width leaves the channel settled, and the periphery releases rst two
clocks after its own reset.
