Kasdel start-up: supply ramp, reset and the +0.4 step; then a gain change and a reset inside a handshake
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

.param i_dark = 1n
.param step = {exp(0.4)}
.param step_high = {exp(0.04)}
.param t_settled = 5m
.param t_gain = 5.8m
.param t_high = 6.0m
.param t_burst = 6.8m
.param t_reset = 6.808m
.param t_back = 7.0m
.param t_again = 7.4m
.param t_stop = 7.8m
.csparam threshold = {vdd / 2}
.csparam t_settled = {t_settled}
.csparam t_wide_down = {t_settled + 400u}
.csparam t_gain = {t_gain}
.csparam t_quiet_gain = {t_gain + 150u}
.csparam t_high = {t_high}
.csparam t_high_down = {t_high + 400u}
.csparam t_burst = {t_burst}
.csparam t_reset = {t_reset}
.csparam t_quiet_reset = {t_reset + 150u}
.csparam t_back = {t_back}
.csparam t_again = {t_again}
.csparam t_stop = {t_stop}

* 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vsupply supply 0 pwl(0 0 10u {vdd})

* Periphery resets: held through the ramp, then 100 ns pulses, the shortest
* the periphery takes; the pixel stretches its own CC-PGA reset.
vreset rst_n_in 0 pwl(0 0 10.5u 0 10.6u {vdd}
+ {t_gain} {vdd} {t_gain + 1n} 0 {t_gain + 100n} 0 {t_gain + 101n} {vdd}
+ {t_reset} {vdd} {t_reset + 1n} 0 {t_reset + 100n} 0 {t_reset + 101n} {vdd})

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
save v(req_on_n) v(req_off_n) v(ack_n) v(xrig.xchannel.phi_s) v(xrig.xchannel.phi_h) v(xrig.xchannel.phi_l)
tran 100n $&t_stop 0 5u
wrdata events.dat v(req_on_n) v(req_off_n)

* the reset must land inside a handshake
meas tran ack_at_reset find v(ack_n) at = $&t_reset
meas tran req_on_at_reset find v(req_on_n) at = $&t_reset
meas tran req_off_at_reset find v(req_off_n) at = $&t_reset
meas tran phi_s_at_reset find v(xrig.xchannel.phi_s) at = $&t_reset
meas tran phi_h_at_reset find v(xrig.xchannel.phi_h) at = $&t_reset
meas tran phi_l_at_reset find v(xrig.xchannel.phi_l) at = $&t_reset
let busy = 0
if ack_at_reset < threshold | req_on_at_reset < threshold | req_off_at_reset < threshold
  let busy = 1
end
if phi_s_at_reset > threshold | phi_h_at_reset > threshold | phi_l_at_reset > threshold
  let busy = 1
end
echo "handshake_at_reset = $&busy"

echo "threshold $&threshold" > measure.txt
echo "count on_events on $&t_settled $&t_wide_down" >> measure.txt
echo "count off_events off $&t_wide_down $&t_gain" >> measure.txt
echo "least events_both on_events off_events" >> measure.txt
echo "count quiet_gain_on on $&t_quiet_gain $&t_high" >> measure.txt
echo "count quiet_gain_off off $&t_quiet_gain $&t_high" >> measure.txt
echo "total quiet_gain_events quiet_gain_on quiet_gain_off" >> measure.txt
echo "count high_on_events on $&t_high $&t_high_down" >> measure.txt
echo "count high_off_events off $&t_high_down $&t_burst" >> measure.txt
echo "least high_events_both high_on_events high_off_events" >> measure.txt
echo "count quiet_reset_on on $&t_quiet_reset $&t_back" >> measure.txt
echo "count quiet_reset_off off $&t_quiet_reset $&t_back" >> measure.txt
echo "total quiet_reset_events quiet_reset_on quiet_reset_off" >> measure.txt
echo "count reset_off_events off $&t_back $&t_again" >> measure.txt
echo "count reset_on_events on $&t_again $&t_stop" >> measure.txt
echo "least reset_events_both reset_on_events reset_off_events" >> measure.txt
echo "overlap overlaps 0 $&t_stop" >> measure.txt
.endc
.end
