Kasdel contrast threshold, wide range (18 dB), 100 pA background
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

* about 10 intervals of 8 % each way in 0.8 ms ramps
.param gain_level = 0
.param span = 0.8
.param t_ramp = 0.8m
.include benches/parts/theta.inc
.end
