Request latches set together
============================

In probe runs of ``theta_high`` both request lines fell within one time step,
well before either comparator tripped and with no edge on any handshake
input. The two request latches were separate set-reset latches, so "both
set" was a valid state of the cell and the solver could land in it. The
periphery then raised its error flag and never acknowledged, and the
transient crawled on the running clock until its time limit.

Estimated wire loads on the latch nodes alone did not stop it. We rebuilt
the request stage as a mutual-exclusion element: each request gate holds
its own request and feeds a cross-coupled pair of NOR gates, so q_on forces
q_off low and the other way round. Both requests high is no longer a
solution of the cell, so no solver jump can reach it, and phi_h and phi_l,
which follow q_on and q_off, are interlocked with them. The periphery also
acknowledges two requests seen together and raises its error flag, as a
last defence. Every event bench counts how often both requests were low
together (``overlaps``), and the rows hold it at zero.

The first version of the new cell did not find its operating point by gmin
stepping, because the four-high pFET stack of the phi_s gate, drawn at the
minimum width, left its output nearly undefined while every input held it
off. Drawing that stack 0.6 um wide fixed the operating point at tt.
