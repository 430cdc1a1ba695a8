Kasdel contrast threshold, wide range (18 dB), 100 pA background
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

* 0.55 in ln(photocurrent) each way in 0.55 ms, about 6 events of 8 %
.param gain_level = 0
.param span = 0.55
.param span_fine = 0.55
.param t_ramp = 0.55m
.include benches/parts/theta.inc
.end
