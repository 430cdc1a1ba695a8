CC-PGA rings in reset after extraction
======================================

Once the CC-PGA was drawn, its loop bench still met its margin on the
extracted netlist (51 to 55 deg with Cc at 6.5 x 6.5 um), but ``pga_reset``
on the extracted CC-PGA missed its reset margin at three of the four
corners: 0.94 at tt, 0.60 at ss_hot and 0.32 at ff_hot against 1.3, and
1.31 at ss_cold. On the schematic with its estimated wire loads the last
whole CI run gave 1.40 to 2.32. At ff_hot vpga rang at about 360 kHz for the whole
reset, ±60 mV at first and still ±9 mV 200 us later, so it took 218 us to
come within 10 mV (``signoff sim`` of ``pga_reset`` with the extracted
CC-PGA and the handshake schematic, 2026-12-20).

Cause: while the reset switch is closed, the amplifier drives its own input
through the switch, so its feedback factor is close to 1 instead of 1/9 or
1/65. That loop crosses over far higher than the amplifier's normal ones,
where the second-stage poles sit. Extraction put 16 fF on n1 and 48 fF on
vpga, against the 2 fF and 5 fF we had estimated, which pulled those poles
down far enough to leave the reset loop with little phase margin. The loop
bench does not show it because it runs only the two gain settings.

Fix: Cc from 6.5 x 6.5 um to 8 x 8 um (about 63 fF to 96 fF). The reset
settles in 30 to 38 us at the four corners, the margin is 1.81 (ff_hot) to
2.76 (ss_cold), and the loop margin rises to 66 deg at worst.

Later: the output step when the reset switch opens had gone from -15 to
+34 mV on the schematic to 38 to 111 mV on the extracted CC-PGA, from the
junction areas that extraction gives the switch and its dummy and from the
rst_sw and rst_b wiring next to vx and vpga. The switch and dummy were
trimmed again on the extracted netlist and the wiring moved (design failure
note "False OFF event after a reset").
