Kasdel front-end noise: 1 to 300 Hz at the CC-PGA output referred to vpr, 1 nA, high range
.include spice/kasdel_channel.spice
.include benches/parts/photodiode.inc
.include benches/parts/references.inc
.include benches/parts/bias.inc

.param i_dark = 1n

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xbias supply 0 vb_pr vcas vfb vb_sf vb_pga vb_dm vb_cmp vb_d1 vb_d2 bias_generator
xreferences supply vref vrefh vrefl 0 references_tracking theta = {vtheta}
xphotodiode pd 0 iph_ctl photodiode inoise = {i_dark}
viph iph_ctl 0 {i_dark}

* logic held idle: high range, no reset, no acknowledge
vgain gain 0 {vdd}
vreset rst 0 0
vack ack_n 0 {vdd}

* signal reference for the transfer to vpr
isignal 0 pd dc 0 ac 1

* DC state that a reset leaves
* The summing nodes and the Crst plate have no DC path of their own with rst
* low, so 1e18 H inductors hold them where the reset switches put them.
* They are open circuits at 1 Hz (6e18 ohm, against 1e15 ohm for the
* pseudo-resistors).
lhold_pga xchannel.vx xchannel.vpga 1e18
lhold_modulator xchannel.vg xchannel.vdm 1e18
lhold_plate xchannel.xmodulator.reset_cap vref 1e18

xchannel vdd 0 pd vb_pr vcas vfb vb_sf vb_pga vb_dm vb_cmp vb_d1 vb_d2 vref vrefh vrefl
+ gain rst ack_n req_on_n req_off_n kasdel_channel

.control
noise v(xchannel.vpga) isignal dec 50 1 300
setplot noise1
let density_out = onoise_spectrum
let frequency_noise = frequency

ac dec 50 1 300
let transfer = mag(v(xchannel.vpga) / v(xchannel.vpr))
let density_pr = noise1.density_out / transfer
wrdata noise_density.dat density_pr

* trapezoidal integral of the power density
let points = length(noise1.frequency_noise)
let power = density_pr * density_pr
let lower = power[0, points - 2]
let upper = power[1, points - 1]
let width = noise1.frequency_noise[1, points - 1] - noise1.frequency_noise[0, points - 2]
let vn_uv = 1e6 * sqrt(mean((lower + upper) / 2 * width) * (points - 1))
let gain_pr_to_pga = transfer[0]
echo "vn_uv = $&vn_uv"
echo "gain_at_1hz = $&gain_pr_to_pga"
.endc
.end
