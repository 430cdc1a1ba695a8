* Contrast threshold run: an exponential photocurrent ramp up and back down
* across i_center, each half lasting t_ramp and spanning span in
* ln(photocurrent), or span_fine below a 250 mV threshold.  The deck sets
* gain_level, span, span_fine and t_ramp.

.param i_center = 100p
* The ramp starts over 100 us after the modulator reset is released, which
* mismatch in the starved delays puts 75 to 170 us into the run.
.param t_start = 300u
.param ramp_span = {vtheta > 0.25 ? span : span_fine}
.param rate = {ramp_span / t_ramp}
.param t_peak = {t_start + t_ramp}
.param t_stop = {t_start + 2 * t_ramp}
.csparam threshold = {vdd / 2}
.csparam rate = {rate}
.csparam t_start = {t_start}
.csparam t_peak = {t_peak}
.csparam t_stop = {t_stop}
* Wrong-polarity events are counted from a tenth into each ramp, once the
* front end has turned with it.
.csparam t_settle_up = {t_start + t_ramp / 10}
.csparam t_settle_down = {t_peak + t_ramp / 10}

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vgain gain_in 0 {gain_level * vdd}
vreset rst_n_in 0 pwl(0 0 60n 0 62n {vdd})

* photocurrent
biph iph_ctl 0 v = {i_center * exp(-ramp_span / 2)}
+ * exp(rate * min(max(time - t_start, 0), t_ramp) - rate * max(time - t_peak, 0))

xrig vdd supply 0 iph_ctl gain_in rst_n_in req_on_n req_off_n ack_n rst event_valid
+ event_on error rig theta = {vtheta}

.control
shell ln -sf $ROOT/build/aer_ack.so aer_ack.so
save v(req_on_n) v(req_off_n) v(xrig.xchannel.vpga) v(xrig.vref) v(xrig.xchannel.vdm)
+ v(xrig.xchannel.rst_dm) v(ack_n)
* The kit's transistor model has no Newton limiting, so a trip or a delay end
* that falls inside a long step can send the iteration astray for good. A
* maximum step of 200 ns keeps every one of them inside a short step.
tran 100n $&t_stop 0 200n
wrdata events.dat v(req_on_n) v(req_off_n)
wrdata handshake.dat v(req_on_n) v(req_off_n) v(ack_n)

* quiet window: from the modulator reset's release to the ramp, at constant
* light; vdm's drift is taken from 2 us after the release, once the reset
* switch's own step has settled
meas tran t_dm_free when v(xrig.xchannel.rst_dm) = $&threshold fall = 1
let quiet_window_us = 1e6 * (t_start - t_dm_free)
echo "quiet_window_us = $&quiet_window_us"
let drift_from = t_dm_free + 2e-6
meas tran vdm_released find v(xrig.xchannel.vdm) at = $&drift_from
meas tran vdm_quiet_high max v(xrig.xchannel.vdm) from = $&drift_from to = $&t_start
meas tran vdm_quiet_low min v(xrig.xchannel.vdm) from = $&drift_from to = $&t_start
let quiet_drift_mv = 1000 * (vdm_quiet_high - vdm_released)
let quiet_fall_mv = 1000 * (vdm_released - vdm_quiet_low)
if quiet_fall_mv > quiet_drift_mv
  let quiet_drift_mv = quiet_fall_mv
end
echo "quiet_drift_mv = $&quiet_drift_mv"

* CC-PGA excursion from vref over the ramps
meas tran pga_high max v(xrig.xchannel.vpga) from = $&t_start to = $&t_stop
meas tran pga_low min v(xrig.xchannel.vpga) from = $&t_start to = $&t_stop
meas tran vref_level avg v(xrig.vref) from = $&t_start to = $&t_stop
let excursion = 1000 * abs(pga_high - vref_level)
let below = 1000 * abs(vref_level - pga_low)
if below > excursion
  let excursion = below
end
echo "pga_excursion_mv = $&excursion"
let ramp_ms = 1000 * (t_peak - t_start)
echo "ramp_ms = $&ramp_ms"

echo "threshold $&threshold" > measure.txt
echo "theta theta_on_pct on $&rate $&t_start $&t_peak" >> measure.txt
echo "theta theta_off_pct off $&rate $&t_peak $&t_stop" >> measure.txt
echo "count on_events on $&t_start $&t_peak" >> measure.txt
echo "count off_events off $&t_peak $&t_stop" >> measure.txt
echo "count wrong_off_events off $&t_settle_up $&t_peak" >> measure.txt
echo "count wrong_on_events on $&t_settle_down $&t_stop" >> measure.txt
echo "overlap overlaps 0 $&t_stop" >> measure.txt
echo "ratio theta_symmetry theta_off_pct theta_on_pct" >> measure.txt
echo "count quiet_on_events on 0 $&t_start" >> measure.txt
echo "count quiet_off_events off 0 $&t_start" >> measure.txt
echo "total quiet_events quiet_on_events quiet_off_events" >> measure.txt
.endc
