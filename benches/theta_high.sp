Kasdel contrast threshold, high range (36 dB), 100 pA background
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

* Half of the mismatch samples find no operating point from a cold start, so
* the solver starts from the typical one (make nodeset writes it).
.include benches/parts/theta_high_nodeset.inc

* 0.066 in ln(photocurrent) each way in 0.485 ms, 4 to 6 events of 1 %
* (the least is 4 OFF events at ss_cold and in some mismatch samples, so
* theta comes from 2 or more intervals); the 180 mV case, whose theta is
* half as large, takes about half the span.  Of the spans tried at this
* rate, this one finishes at every corner and in 29 of the 30 samples
* (design failure note "Event transients stop with timestep too small").
.param gain_level = 1
.param span = 0.066
.param span_fine = 0.034
.param t_ramp = 0.485m
.include benches/parts/theta.inc
.end
