Kasdel channel model, event rate for a sinusoid in ln(photocurrent), high range
* model_params.inc holds the model card fitted at this corner, and i_center
* and t_start of the theta ramp
.include model_params.inc

* Amplitude 0.2 in ln(photocurrent) at 100 Hz from t_start. Events are
* counted over four periods, after one period for the high-passes to settle.
.param amplitude = 0.2
.param frequency = 100
.param periods = 4
.param t_count = {t_start + 1 / frequency}
.param t_stop = {t_count + periods / frequency}
.csparam threshold = {vdd / 2}
.csparam t_count = {t_count}
.csparam t_stop = {t_stop}
.csparam amplitude = {amplitude}
.csparam frequency = {frequency}

vdd vdd 0 {vdd}
vgain gain_in 0 {vdd}
rgain gain_in gain 2k
vreset rst_s 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rreset rst_s rst 2k
ccolumn_on req_on_n 0 50f
ccolumn_off req_off_n 0 50f

* A gate acknowledges 60 ns after either request, about the periphery's
* synchroniser delay at 50 MHz, and releases with them. The periphery's
* clock would cost the model most of its time points.
abridge_requests [req_on_n req_off_n] [req_on_d req_off_d] bridge_requests
.model bridge_requests adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd} rise_delay = 1n fall_delay = 1n)
aack [req_on_d req_off_d] ack_d ack_gate
.model ack_gate d_and(rise_delay = 60n fall_delay = 60n)
abridge_ack [ack_d] [ack_s] bridge_ack
.model bridge_ack dac_bridge(out_low = 0 out_high = {vdd} t_rise = 2n t_fall = 2n)
rack ack_s ack_n 2k

* photocurrent, 1 V = 1 A
biph iph_ctl 0 v = {i_center} * exp({amplitude} * sin({2 * pi * frequency} * max(time - {t_start}, 0)))

nchannel vdd 0 iph_ctl gain rst ack_n req_on_n req_off_n vdm kasdel_model

.control
save v(req_on_n) v(req_off_n) v(vdm)
tran 10n $&t_stop 0 200n
wrdata events.dat v(req_on_n) v(req_off_n)
wrdata model_vdm.dat v(vdm)
echo "threshold $&threshold" > measure.txt
echo "count on_events on $&t_count $&t_stop" >> measure.txt
echo "count off_events off $&t_count $&t_stop" >> measure.txt
echo "overlap overlaps 0 $&t_stop" >> measure.txt
echo "sine $&amplitude $&frequency $&t_count $&t_stop" > sine.txt
.endc
.end
