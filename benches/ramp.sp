Kasdel encoding integrity: 1 nA to 10 nA in 2 ms, wide range, against theta_on of the same run
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

* theta_on from an exponential ramp of 0.45 into 1 nA, then the linear ramp
.param i_start = 1n
.param span = 0.45
.param t_start = 200u
.param t_ramp = 0.5m
.param t_linear = {t_start + t_ramp}
.param t_top = {t_linear + 2m}
.param t_stop = {t_top + 1m}
.param rate = {span / t_ramp}
.csparam threshold = {vdd / 2}
.csparam rate = {rate}
.csparam t_start = {t_start}
.csparam t_linear = {t_linear}
.csparam t_stop = {t_stop}
.csparam span_decade = {ln(10)}

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vgain gain_in 0 0
vreset rst_n_in 0 pwl(0 0 60n 0 62n {vdd})

biph iph_ctl 0 v = {i_start * exp(-span)} * exp(rate * min(max(time - t_start, 0), t_ramp))
+ + {9 * i_start} * min(max(time - t_linear, 0) / (t_top - t_linear), 1)

xrig vdd supply 0 iph_ctl gain_in rst_n_in req_on_n req_off_n ack_n rst event_valid
+ event_on error rig theta = {vtheta}

.control
shell ln -sf $ROOT/build/aer_ack.so aer_ack.so
save v(req_on_n) v(req_off_n)
* The kit's transistor model has no Newton limiting, so a trip or a delay end
* that falls inside a long step can send the iteration astray for good. A
* maximum step of 200 ns keeps most of them inside a short step. This bench,
* with an event every 20 us in its linear ramp, stopped at tt with 200 ns,
* and with 150 ns and 175 ns once the deltas were repaired, and ran with
* 125 ns. With its shorter theta ramp and the repaired handshake, 175 ns
* stopped at tt again (0.81 ms) and 200 ns finished at all four corners with
* ON counts within 0.02 % of the 125 ns runs (2026-12-21), so it runs with
* 200 ns.
tran 100n $&t_stop 0 200n
wrdata events.dat v(req_on_n) v(req_off_n)

echo "threshold $&threshold" > measure.txt
echo "theta theta_on_pct on $&rate $&t_start $&t_linear" >> measure.txt
echo "count on_events on $&t_linear $&t_stop" >> measure.txt
echo "count off_events off $&t_linear $&t_stop" >> measure.txt
echo "count_error on_error_pct on_events theta_on_pct $&span_decade" >> measure.txt
echo "overlap overlaps 0 $&t_stop" >> measure.txt
.endc
.end
