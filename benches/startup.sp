Kasdel start-up: supply ramp, reset and the +0.4 step; then a gain change and a reset inside a handshake
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc
* The supply ramps from 0 V: bias currents with compliance and periphery
* drivers on the supply (see the front-end bias)
.param supply_ramps = 1

.param i_dark = 1n
.param step = {exp(0.4)}
.param step_high = {exp(0.04)}
.param t_settled = 5m
.param t_gain = 5.8m
.param t_high = 6.0m
.param t_burst = 6.8m
.param t_back = 7.0m
.param t_again = 7.4m
.param t_stop = 7.8m
.csparam threshold = {vdd / 2}
.csparam t_settled = {t_settled}
.csparam t_wide_down = {t_settled + 400u}
.csparam t_gain = {t_gain}
.csparam t_high = {t_high}
.csparam t_high_down = {t_high + 400u}
.csparam t_burst = {t_burst}
.csparam t_back = {t_back}
.csparam t_again = {t_again}
.csparam t_stop = {t_stop}
.csparam t_powered = 20u

* 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vsupply supply 0 pwl(0 0 10u {vdd})

* Periphery resets: held through the ramp, then 100 ns pulses, the shortest
* the periphery takes; the pixel stretches its own CC-PGA reset.
vreset rst_n_timed 0 pwl(0 0 10.5u 0 10.6u {vdd}
+ {t_gain} {vdd} {t_gain + 1n} 0 {t_gain + 100n} 0 {t_gain + 101n} {vdd})

* The reset inside a handshake: a 100 ns pulse 80 ns after the first ON
* request that follows t_burst, while the periphery's acknowledge (65 ns
* after the request) is still low and Crst is being dumped.  Taken from the
* request, so it lands inside the handshake at every corner, however long
* the channel takes to answer the step.
varm arm 0 pwl(0 0 {t_burst} 0 {t_burst + 1n} 1)
abridge_arm [arm] [arm_d] bridge_arm
.model bridge_arm adc_bridge(in_low = 0.5 in_high = 0.5)
abridge_req [req_on_n] [req_on_d] bridge_req
.model bridge_req adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd})
afire [arm_d ~req_on_d] fire_d gate_and
.model gate_and d_and(rise_delay = 1n fall_delay = 1n)
aone one_d logic_one
.model logic_one d_pullup
acatch one_d fire_d NULL NULL caught_d NULL catch
.model catch d_dff(clk_delay = 1n set_delay = 1n reset_delay = 1n ic = 0)
astart caught_d pulse_start_d delay_start
.model delay_start d_buffer(rise_delay = 80n fall_delay = 80n)
aend caught_d pulse_end_d delay_end
.model delay_end d_buffer(rise_delay = 180n fall_delay = 180n)
apulse [pulse_start_d ~pulse_end_d] pulse_d gate_and
abridge_pulse [pulse_d] [hs_rst] bridge_pulse
.model bridge_pulse dac_bridge(out_low = 0 out_high = 1 t_rise = 1n t_fall = 1n)
brst rst_n_in 0 v = v(rst_n_timed) * (1 - v(hs_rst))

* wide range until the gain change, made under reset
vgain gain_in 0 pwl(0 0 {t_gain + 50n} 0 {t_gain + 51n} {vdd})

* photocurrent, 1 us edges
* The high-range steps are 0.04, which moves the CC-PGA output as far as the
* wide-range step of 0.4 does (about 0.1 V).
viph iph_ctl 0 pwl(0 {i_dark}
+ {t_settled} {i_dark} {t_settled + 1u} {i_dark * step}
+ {t_settled + 400u} {i_dark * step} {t_settled + 401u} {i_dark}
+ {t_high} {i_dark} {t_high + 1u} {i_dark * step_high}
+ {t_high + 400u} {i_dark * step_high} {t_high + 401u} {i_dark}
+ {t_burst} {i_dark} {t_burst + 1u} {i_dark * step_high}
+ {t_back} {i_dark * step_high} {t_back + 1u} {i_dark}
+ {t_again} {i_dark} {t_again + 1u} {i_dark * step_high})

xrig vdd supply 0 iph_ctl gain_in rst_n_in req_on_n req_off_n ack_n rst event_valid
+ event_on error rig theta = {vtheta}

.control
shell ln -sf $ROOT/build/aer_ack.so aer_ack.so
save v(req_on_n) v(req_off_n) v(ack_n) v(hs_rst) v(xrig.xchannel.phi_s) v(xrig.xchannel.phi_h) v(xrig.xchannel.phi_l)
* The supply starts at 0 V, where every node floats: the operating point
* fails, and ngspice's fallback, a transient operating point, leaves its
* 1 pS gmin on every node for the whole run, which pulled the CC-PGA output
* up at 0.15 V/ms.  So the run starts from every node at 0 V (uic), which is
* what the chip sees before its supply ramp.
* The kit's transistor model has no Newton limiting, so a trip or a delay end
* that falls inside a long step can send the iteration astray for good. With
* the drawn CC-PGA a 200 ns maximum step still stopped at ff_hot and 150 ns at
* ss_hot; 175 ns finishes at every corner.
tran 100n $&t_stop 0 175n uic
wrdata events.dat v(req_on_n) v(req_off_n)

* the reset must land inside a handshake: read the handshake 5 ns before
* the reset pulse, which clears it within nanoseconds
meas tran t_reset when v(hs_rst) = 0.5 rise = 1
let t_before = t_reset - 5n
meas tran ack_at_reset find v(ack_n) at = $&t_before
meas tran req_on_at_reset find v(req_on_n) at = $&t_before
meas tran req_off_at_reset find v(req_off_n) at = $&t_before
meas tran phi_s_at_reset find v(xrig.xchannel.phi_s) at = $&t_before
meas tran phi_h_at_reset find v(xrig.xchannel.phi_h) at = $&t_before
meas tran phi_l_at_reset find v(xrig.xchannel.phi_l) at = $&t_before
let busy = 0
if ack_at_reset < threshold | req_on_at_reset < threshold | req_off_at_reset < threshold
  let busy = 1
end
if phi_s_at_reset > threshold | phi_h_at_reset > threshold | phi_l_at_reset > threshold
  let busy = 1
end
echo "handshake_at_reset = $&busy"
if busy = 0
  echo "error: the reset did not land inside a handshake"
end

echo "threshold $&threshold" > measure.txt
echo "count on_events on $&t_settled $&t_wide_down" >> measure.txt
echo "count off_events off $&t_wide_down $&t_gain" >> measure.txt
echo "least events_both on_events off_events" >> measure.txt
* from the reset itself: the latches, Delay1 and the phases stay cleared
* until rst_dm falls, so not even a handshake cut by the reset may send one
echo "count quiet_gain_on on $&t_gain $&t_high" >> measure.txt
echo "count quiet_gain_off off $&t_gain $&t_high" >> measure.txt
echo "total quiet_gain_events quiet_gain_on quiet_gain_off" >> measure.txt
echo "count high_on_events on $&t_high $&t_high_down" >> measure.txt
echo "count high_off_events off $&t_high_down $&t_burst" >> measure.txt
echo "least high_events_both high_on_events high_off_events" >> measure.txt
echo "count quiet_reset_on on $&t_reset $&t_back" >> measure.txt
echo "count quiet_reset_off off $&t_reset $&t_back" >> measure.txt
echo "total quiet_reset_events quiet_reset_on quiet_reset_off" >> measure.txt
echo "count reset_off_events off $&t_back $&t_again" >> measure.txt
echo "count reset_on_events on $&t_again $&t_stop" >> measure.txt
echo "least reset_events_both reset_on_events reset_off_events" >> measure.txt
* events of the wrong polarity in each step
echo "count wrong_off_wide off $&t_settled $&t_wide_down" >> measure.txt
echo "count wrong_on_wide on $&t_wide_down $&t_gain" >> measure.txt
echo "count wrong_off_high off $&t_high $&t_high_down" >> measure.txt
echo "count wrong_on_high on $&t_high_down $&t_burst" >> measure.txt
echo "count wrong_on_reset on $&t_back $&t_again" >> measure.txt
echo "count wrong_off_reset off $&t_again $&t_stop" >> measure.txt
echo "total wrong_on_events wrong_on_wide wrong_on_high wrong_on_reset" >> measure.txt
echo "total wrong_off_events wrong_off_wide wrong_off_high wrong_off_reset" >> measure.txt
* from the end of the power-up reset: below it the supply itself is under
* the threshold, and both request lines with it
echo "overlap overlaps $&t_powered $&t_stop" >> measure.txt
.endc
.end
