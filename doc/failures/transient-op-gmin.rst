Start-up bench: a transient operating point leaves gmin on every node
====================================================================

The start-up bench ramps the supply from 0 V. At 0 V every transistor is off
and almost every node floats, so the operating point fails its Newton
iteration, gmin stepping and source stepping, and ngspice falls back to a
transient operating point ("Transient op started" in the run log). The
transient that follows then behaves as if about 1 pS held every node to
ground for its whole length, which we take to be the gmin that the
transient operating point leaves in place.

What it did: the middle node of the CC-PGA's pseudo-resistor, left near the
supply by the ramp, fell at 0.8 V/ms through that conductance, and through its
gate capacitance to the summing node it pulled the CC-PGA output up at
0.15 V/ms. The modulator, with a gain of about 11, turned that into an OFF
event every 0.25 ms through the whole 5 ms of settling (18 events at tt), and
one of those events stopped the run at 1.95 ms with "timestep too small".

How it was found: a second copy of the CC-PGA with ideal sources, placed in the
same deck, drifted at the same rate; the same copy alone in a deck, whose
operating point converged, did not move (prm held at 3.28 V for 1 ms), and
tighter reltol, vntol, abstol or chgtol did not change the rate. A run started
from all nodes at 0 V (``uic``) held the CC-PGA output at 1.6499 V through the
settling and made no event until the light step.

Fix: the start-up bench starts its transient with ``uic``, which is also the
physical state before a supply ramp. It also sets ``supply_ramps = 1``, with
which the bench bias currents fall off within 0.1 V of their rail and the
periphery's drivers follow the supply, so no bias is pulled below ground and
no input of the pixel sits above the supply while it ramps (without these the
run stopped when the supply passed 0.4 V, and with the bias sources alone
when it passed 1.19 V).

The reset inside a handshake is now taken from the first ON request after
the burst step, 80 ns later, and the deck reads the handshake 5 ns before
it. A first version read it in the middle of a reset pulse 300 ns after the
request, found every phase low and the request gone, because the reset had
already cleared them, and voided the run.

Other runs: in the whole run of 2026-12-20 a transient operating point was used
by the 15 mismatch samples of ``theta_high`` whose operating point failed
(their transient operating point did not finish either, so they gave no
figure), and by no run at a corner (read from the run logs). A bench whose run
log shows "Transient op started" carries this drift, so its figures are not to
be trusted.
