Event transients stop with "timestep too small"
===============================================

The contrast-threshold, ramp, decade-step and start-up benches stop with
"timestep too small" shortly after the first event, while ``function``
finishes at every corner. The node that ngspice names (a bias line, the
photodiode's internal diode node, or "cause unrecorded") has nothing to do
with it.

We reduced the failure to a deck with the modulator, both comparators, the
handshake cell and a behavioural acknowledge, and traced the Newton
iterations. When a handshake gate switches inside a time step, the iterates
of its nodes run away to tens of volts and then to 1e5 V and beyond. The
kit's PSP103 model is compiled for ngspice through OSDI, and its Verilog-A
source has no ``$limit`` on any terminal voltage, so nothing pulls such an
iterate back. The rejected step is retried from the last iterate of the
failed attempt rather than from the last accepted point, the model then
returns NaN (a square root of a slightly negative junction term), and every
later attempt starts from NaN until the step falls below its minimum.

What did not help: a maximum step of 20 ns (the run simply took 18,000
points to reach the same place), trap, maxord=1, reltol=1e-3, itl4=100,
abstol, vntol, chgtol, gmin, rshunt and pivtol changes, KLU, noopiter,
1 pF on every bias line, 20 to 500 fF on vdm, ack_n, the logic outputs and
the delay outputs, two extra inverters to square up the Delay1 and Delay2
edges, and plain capacitors in place of the MIM units in the handshake.
Every failure falls in or just after a handshake cycle, and which cycle
varies from run to run. ``function`` passes because its events follow a
light step, while the time step is still small.

What did help elsewhere: with ``.options pivtol=1e-21`` the reduced deck's
operating point converged directly where gmin and source stepping had
failed, which points at near-floating nodes inside the logic stacks.

Open. The benches need either Newton limiting in the transistor model or a
simulator that restarts a rejected step from the last accepted solution. We
have not changed the kit's model or the simulator, so these rows stay
pending with this reason.
