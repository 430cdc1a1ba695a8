False operating point in the CC-PGA loop bench
==============================================

At ss_hot, loop_pga reported 22 nA of supply current instead of 62 nA and an
amplifier gain of -166 dB. The circuit was fine and the bench was at fault.
The operating point did not converge (gmin and source stepping both failed),
and ngspice went on with a transient operating point without saying so. In
that solve, the 1e18 H inductor that holds vpga to vx at DC carries no
current, so vx sat at 1.75 V from the capacitive divider, the loop was open,
vpga went to vss and the output sink carried nothing.

With the reset switch closed, the same deck converged at once to 61.5 nA. It
also converged with the hold in place once the copy of the pseudo-resistor
beside the cell was removed. The floating middle node of that copy, held only
by femtoamperes of well leakage, was what stopped Newton.

The bench now measures the cell's own pseudo-resistor through the DC hold. A
source in series with the inductor sets vpga 0.9 V away from vx while the
amplifier still holds vx at vref, and the current in the hold is taken against
the same solve without offset, which removes the junction leakage and the
roundoff of the Cin units. Each operating point is checked against the hold
(vpga - vx within 1 mV of the set offset), and the run is voided otherwise.
