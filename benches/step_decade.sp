Kasdel decade steps: 1 nA to 10 nA and back, wide range, against theta of the same run
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

* theta from exponential ramps of 0.45 up from 1 nA and back, then the steps
.param i_base = 1n
.param span = 0.45
.param t_start = 200u
.param t_ramp = 0.5m
.param t_peak = {t_start + t_ramp}
.param t_low = {t_peak + t_ramp}
.param t_up = {t_low + 100u}
* Every event of a step came within 35 us of it at the four corners, so
* 0.3 ms after each step leaves room for a slope-limited front end, whose
* events would spread over about 80 us (one delta per event cycle of 2 to
* 3 us, design failure note "Decade light step loses events").
.param t_down = {t_up + 0.3m}
.param t_stop = {t_down + 0.3m}
.param rate = {span / t_ramp}
.csparam threshold = {vdd / 2}
.csparam rate = {rate}
.csparam t_start = {t_start}
.csparam t_peak = {t_peak}
.csparam t_low = {t_low}
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam t_stop = {t_stop}
.csparam span_decade = {ln(10)}

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vgain gain_in 0 0
vreset rst_n_in 0 pwl(0 0 60n 0 62n {vdd})

* 1 us edges
biph iph_ctl 0 v = {i_base}
+ * exp(rate * min(max(time - t_start, 0), t_ramp) - rate * min(max(time - t_peak, 0), t_ramp))
+ * (1 + 9 * min(max(time - t_up, 0) / 1u, 1) - 9 * min(max(time - t_down, 0) / 1u, 1))

xrig vdd supply 0 iph_ctl gain_in rst_n_in req_on_n req_off_n ack_n rst event_valid
+ event_on error rig theta = {vtheta}

.control
shell ln -sf $ROOT/build/aer_ack.so aer_ack.so
save v(req_on_n) v(req_off_n)
* The kit's transistor model has no Newton limiting, so a trip or a delay end
* that falls inside a long step can send the iteration astray for good. A
* maximum step of 200 ns keeps every one of them inside a short step.
tran 100n $&t_stop 0 200n
wrdata events.dat v(req_on_n) v(req_off_n)

echo "threshold $&threshold" > measure.txt
echo "theta theta_on_pct on $&rate $&t_start $&t_peak" >> measure.txt
echo "theta theta_off_pct off $&rate $&t_peak $&t_low" >> measure.txt
echo "count up_on_events on $&t_up $&t_down" >> measure.txt
echo "count up_off_events off $&t_up $&t_down" >> measure.txt
echo "count down_off_events off $&t_down $&t_stop" >> measure.txt
echo "count down_on_events on $&t_down $&t_stop" >> measure.txt
echo "count_error up_error_pct up_on_events theta_on_pct $&span_decade" >> measure.txt
echo "count_error down_error_pct down_off_events theta_off_pct $&span_decade" >> measure.txt
echo "overlap overlaps 0 $&t_stop" >> measure.txt
.endc
.end
