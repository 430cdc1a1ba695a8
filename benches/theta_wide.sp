Kasdel contrast threshold, wide range (18 dB), 100 pA background
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

* 0.46 in ln(photocurrent) each way in 0.46 ms, 4 to 6 events of 8 %
* (the least is 4 at ss_cold)
.param gain_level = 0
.param span = 0.46
.param span_fine = 0.46
.param t_ramp = 0.46m
.include benches/parts/theta.inc
.end
