Model bench gives no figure for a dump at the end of its run
============================================================

The first clean-clone CI run with the planted fault for the model rows
(commit 7ad21a0, 2026-12-21) failed its fault check. With the fault in
place the ``model`` bench missed its rows by about -31 % at tt, ss_hot and
ff_hot, but at ss_cold it stopped with "dump at 1.397 ms: no room for a
line fit after it". signoff counts a row with one run that gives no value
as an error rather than a failure, so no item of ``model_theta_on`` went
from pass to fail and the fault counted as missed.

Cause: the bench takes the loop's deltas from line fits of vdm before and
after each dump in its transistor theta run, and it judged every OFF dump up
to the end of the run. The fault's smaller deltas put one OFF dump 3 us
before the end, where the 1.2 us settling and the 2 us line after it no
longer fit. The bench had no such dump at any corner without the fault, so
nothing showed it before.

Fix: the bench judges no OFF dump in the last 10 us of the run. Without the
fault every figure stays as it was at the four corners (``signoff sim`` by
hand, 2026-12-21), and with it ss_cold now gives -31.1 % (ON) and -31.6 %
(OFF).
