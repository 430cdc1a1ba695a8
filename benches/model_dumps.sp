Kasdel dumps in the loop for the model: deltas, comparator release, Delay1, Delay2, reset stretch
.include benches/parts/bias.inc
.include benches/parts/references.inc

* A gate acknowledges in place of the periphery, 60 ns after either request
* and released with them, because the periphery's 50 MHz clock would cost
* most of the run's time points. Neither delta nor delay depends on it.
.param ack_delay = 60n

* The input ramps up for t_up from the moment rst_dm falls, then down for
* t_down, and the run stops 5 us later. ON dumps are judged while it rises
* and OFF dumps while it falls.
.param vpr_rest = 1.0
* 30 uV per us at vpr, about 24 mV per us at vdm, for three or four dumps
* each way
.param rate = 30
.param t_up = 65u
.param t_down = 90u
.param t_limit = 600u
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam t_limit = {t_limit}
.csparam clock_end = {(t_up + t_down) * 1e6 + 5}

* supplies, bias and references
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
xbias supply 0 vb_pr vcas vfb vb_sf vb_pga vb_dm vb_cmp vb_d1 vb_d2 bias_generator
xreferences vref vrefh vrefl 0 references
vgain gain_in 0 {vdd}
rgain gain_in gain 2k
vreset rst_s 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rreset rst_s rst 2k
ccolumn_on req_on_n 0 50f
ccolumn_off req_off_n 0 50f

* acknowledge gate
abridge_requests [req_on_n req_off_n] [req_on_d req_off_d] bridge_requests
.model bridge_requests adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd} rise_delay = 1n fall_delay = 1n)
aack [req_on_d req_off_d] ack_d ack_gate
.model ack_gate d_and(rise_delay = {ack_delay} fall_delay = {ack_delay})
abridge_ack [ack_d] [ack_s] bridge_ack
.model bridge_ack dac_bridge(out_low = 0 out_high = {vdd} t_rise = 2n t_fall = 2n)
rack ack_s ack_n 2k

* Ramp clock: 1 V per us of time since rst_dm fell, so the ramp starts at
* the release wherever the handshake puts it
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

.control
save vdm vg vref phi_s xmodulator.reset_cap cmp_on cmp_off rst_dm
+ phi_h phi_l ack_n rst rst_pga req_on_n req_off_n supply clock
* The kit's MOS model needs every trip and delay end inside a short step;
* 200 ns stopped at a comparator trip.
stop when v(clock) > $&clock_end
tran 100n $&t_limit 0 100n
wrdata dump.dat vdm vg vref phi_s xmodulator.reset_cap cmp_on cmp_off rst_dm
wrdata timing.dat cmp_on cmp_off phi_h phi_l phi_s ack_n rst rst_pga rst_dm req_on_n req_off_n
wrdata events.dat req_on_n req_off_n

* judging windows from the release
meas tran supply_level find v(supply) at = 19u
let half = supply_level / 2
meas tran t_release when v(rst_dm) = $&half fall = 1
let on_stop = t_release + t_up
let off_stop = on_stop + t_down
echo "supply $&supply_level" > dump.txt
* 2 us line fits, from 1.2 us after a switch opens and up to 1 us before
* a dump
echo "fit 2e-6 1.2e-6 1e-6" >> dump.txt
echo "window on $&t_release $&on_stop" >> dump.txt
echo "window off $&on_stop $&off_stop" >> dump.txt
* wrong polarity, which the fit refuses: any OFF dump while the input rises,
* and ON dumps from 10 us after it turns, past the loop's lag (the last ON
* dump came 6.6 us after the turn at tt in the CI run of 2026-12-21)
let wrong_on_start = on_stop + 10u
echo "wrong off $&t_release $&on_stop" >> dump.txt
echo "wrong on $&wrong_on_start $&off_stop" >> dump.txt
* both requests low together, over the whole run, which the fit refuses too
echo "requests 0 $&t_limit" >> dump.txt

* A batch run stopped by its condition ends in an error about an empty
* netlist unless it quits here.
quit 0
.endc
.end
