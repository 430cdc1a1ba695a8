Kasdel contrast threshold, high range (36 dB), 100 pA background
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

* Half of the mismatch samples find no operating point from a cold start, so
* the solver starts from the typical one (make nodeset writes it).
.include benches/parts/theta_high_nodeset.inc

* 0.075 in ln(photocurrent) each way in 0.55 ms, about 6 events of 1 %;
* the 180 mV case, whose theta is half as large, takes about half the span
.param gain_level = 1
.param span = 0.075
.param span_fine = 0.04
.param t_ramp = 0.55m
.include benches/parts/theta.inc
.end
