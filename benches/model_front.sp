Kasdel front end for the model: photoreceptor and follower, DC sweep and AC
.include benches/parts/photodiode.inc
.include benches/parts/bias_front.inc

* supplies
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vb_pr vcas vfb vb_sf bias_front

* photodiode, 1 V of iph_ctl = 1 A
xphotodiode pd 0 iph_ctl photodiode
viph iph_ctl 0 dc 100p ac 1

* front end, loaded by the CC-PGA input (64 units into its virtual ground)
xphotoreceptor vdd 0 pd pd vpr vb_pr vcas vfb photoreceptor
xfollower vdd 0 vpr vsf vb_sf source_follower
xload vsf virtual_ground cap_cmim w=1.6u l=1.6u m=64
vvirtual virtual_ground 0 {vdd / 2}

.control
save iph_ctl vpr vsf

* photocurrent from 100 pA e^-0.25 to e^+0.25, past the sine's 0.2
let low_current = 100e-12 * exp(-0.25)
let high_current = 100e-12 * exp(0.25)
let current_step = (high_current - low_current) / 100
dc viph $&low_current $&high_current $&current_step
wrdata front_dc.dat v(iph_ctl) v(vpr) v(vsf)

* vpr per ampere of photocurrent, and the follower's gain, at 100 pA
ac dec 20 1 10meg
let follower = v(vsf) / v(vpr)
wrdata front_ac.dat real(v(vpr)) imag(v(vpr)) real(follower) imag(follower)
.endc
.end
