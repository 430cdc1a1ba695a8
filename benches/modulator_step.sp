Kasdel delta modulator dumps in the loop, reset release, comparator delay and release
.include benches/parts/bias.inc
.include benches/parts/references.inc
.include benches/parts/periphery.inc
.options method=gear reltol=1e-4

* The input ramps up for t_up from the moment rst_dm falls, then down for
* t_down, and the run stops 5 us later. ON dumps are judged while it rises
* and OFF dumps while it falls. The ON dumps that the CC-PGA's lag adds after
* the turn are left out.
.param vpr_rest = 1.0
* 30 uV per us at vpr, about 25 mV per us at vdm
.param rate = 30
.param t_up = 95u
.param t_down = 110u
.param t_limit = 1m
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam t_limit = {t_limit}
.csparam clock_end = {(t_up + t_down) * 1e6 + 5}

* supplies, bias, references and periphery
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xbias supply 0 vb_pr vcas vfb vb_sf vb_pga vb_dm vb_cmp vb_d1 vb_d2 bias_generator
xreferences supply vref vrefh vrefl 0 references_tracking theta = {vtheta}
xperiphery supply req_on_n req_off_n rst_n_in ack_n rst event_valid event_on error 0 periphery
vreset rst_n_in 0 pwl(0 0 60n 0 62n {vdd})
vgain gain_in 0 {vdd}
rgain gain_in gain 2k
ccolumn_on req_on_n 0 50f
ccolumn_off req_off_n 0 50f

* Ramp clock: 1 V per us of time since rst_dm fell, so the stimulus starts
* from the measured release wherever the handshake puts it.
bclock 0 clock i = 0.5u * (1 - tanh((v(rst_dm) - {vdd / 2}) / 0.1))
cclock clock 0 1p
rclock clock 0 1e15

* follower input through a source resistance
blight light 0 v = {vpr_rest} + {rate * 1e-6} * (min(v(clock), {t_up * 1e6})
+ - max(v(clock) - {t_up * 1e6}, 0))
rlight light vpr 100k

* channel from the follower on, high range
xfollower vdd 0 vpr vsf vb_sf source_follower
xpga vdd 0 vsf vpga vx vx vref vb_pga gain rst_pga cc_pga
xmodulator vdd 0 vpga vdm vg vg vref vrefh vrefl vb_dm phi_h phi_h_n phi_l phi_l_n
+ phi_s phi_s_n rst_dm rst_dm_n delta_modulator
xcomparator_on vdd 0 vdm vrefh cmp_on vb_cmp comparator
xcomparator_off vdd 0 vrefl vdm cmp_off vb_cmp comparator
xhandshake vdd 0 cmp_on cmp_off ack_n rst vb_d1 vb_d2 req_on_n req_off_n phi_h phi_h_n
+ phi_l phi_l_n phi_s phi_s_n rst_dm rst_dm_n rst_pga handshake

* wire loads between blocks
xwire_vpga vpga 0 cparasitic c = 5f
xwire_vdm vdm 0 cparasitic c = 5f
xwire_cmp_on cmp_on 0 cparasitic c = 2f
xwire_cmp_off cmp_off 0 cparasitic c = 2f
xwire_phi_h phi_h 0 cparasitic c = 2f
xwire_phi_l phi_l 0 cparasitic c = 2f
xwire_phi_s phi_s 0 cparasitic c = 2f

* Comparator delay at 10 mV of overdrive: its own instance, stepped from 20 mV
* below vrefh to 10 mV above at 20 us, while the channel is still in reset
vdelay_step delay_in vrefh pwl(0 -20m 20u -20m 20.005u 10m 30u 10m 30.005u -20m)
rdelay delay_in delay_gate 10k
xcomparator_delay vdd 0 delay_gate vrefh cmp_delay vb_cmp comparator
xwire_delay cmp_delay 0 cparasitic c = 2f

.control
shell ln -sf $ROOT/build/aer_ack.so aer_ack.so
save v(vdm) v(vg) v(vref) v(phi_s) v(xmodulator.reset_cap) v(cmp_on) v(cmp_off) v(rst_dm)
+ v(delay_in) v(vrefh) v(cmp_delay) v(supply) v(clock) v(req_on_n) v(req_off_n)
* t_limit is only a backstop, because the stop follows the measured release.
* The kit's MOS model needs every trip and delay end inside a short step.
stop when v(clock) > $&clock_end
tran 100n $&t_limit 0 200n
wrdata dump.dat v(vdm) v(vg) v(vref) v(phi_s) v(xmodulator.reset_cap) v(cmp_on) v(cmp_off) v(rst_dm)
wrdata events.dat v(req_on_n) v(req_off_n)

* comparator delay
meas tran supply_level find v(supply) at = 19u
let half = supply_level / 2
let overdrive = v(delay_in) - v(vrefh)
meas tran t_input when overdrive = 0 rise = 1 from = 19u to = 21u
meas tran t_output when v(cmp_delay) = $&half rise = 1 from = 19u to = 30u
let cmp_delay_us = 1e6 * (t_output - t_input)
echo "cmp_delay_us = $&cmp_delay_us"

* judging windows from the measured release
meas tran t_release when v(rst_dm) = $&half fall = 1
let release_us = 1e6 * t_release
echo "release_us = $&release_us"
let on_start = t_release
let on_stop = t_release + t_up
let off_start = on_stop
let off_stop = t_release + t_up + t_down
echo "supply $&supply_level" > dump.txt
* 2 us line fits, from 1.2 us after a switch opens (the loop has settled)
* and up to 1 us before a dump (the comparator trip and phi_h stay out)
echo "fit 2e-6 1.2e-6 1e-6" >> dump.txt
echo "window on $&on_start $&on_stop" >> dump.txt
echo "window off $&off_start $&off_stop" >> dump.txt
* wrong polarity: any OFF dump while the input rises, and ON dumps from
* 10 us after it turns, past the loop's lag (the last ON dump came 1.6 to
* 6.4 us after the turn at the four corners in the CI run of 2026-12-21)
let wrong_on_start = off_start + 10u
echo "wrong off $&on_start $&on_stop" >> dump.txt
echo "wrong on $&wrong_on_start $&off_stop" >> dump.txt
* both requests low together, over the whole run
echo "requests 0 $&t_limit" >> dump.txt
.endc
.end
