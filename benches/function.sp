Kasdel function: a step of +0.4 and back in ln(photocurrent) at 1 nA, wide range
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

.param i_dark = 1n
.param t_up = 150u
.param t_down = 550u
.param t_stop = 950u
.csparam threshold = {vdd / 2}
.csparam t_up = {t_up}
.csparam t_down = {t_down}
.csparam t_stop = {t_stop}

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vgain gain_in 0 0
vreset rst_n_in 0 pwl(0 0 60n 0 62n {vdd})

* photocurrent, 1 us edges
viph iph_ctl 0 pwl(0 {i_dark} {t_up} {i_dark} {t_up + 1u} {i_dark * exp(0.4)}
+ {t_down} {i_dark * exp(0.4)} {t_down + 1u} {i_dark})

xrig vdd supply 0 iph_ctl gain_in rst_n_in req_on_n req_off_n ack_n rst event_valid
+ event_on error rig theta = {vtheta}

.control
shell ln -sf $ROOT/build/aer_ack.so aer_ack.so
save v(req_on_n) v(req_off_n) v(xrig.xchannel.vpga) v(xrig.xchannel.vdm) v(xrig.xchannel.vpr) v(rst) v(ack_n) v(xrig.xchannel.rst_dm)
tran 100n $&t_stop 0 5u
wrdata events.dat v(req_on_n) v(req_off_n)

echo "threshold $&threshold" > measure.txt
echo "count on_events on $&t_up $&t_down" >> measure.txt
echo "count off_events off $&t_down $&t_stop" >> measure.txt
echo "count wrong_on_events on $&t_down $&t_stop" >> measure.txt
echo "count wrong_off_events off $&t_up $&t_down" >> measure.txt
echo "least events_both on_events off_events" >> measure.txt
echo "overlap overlaps 0 $&t_stop" >> measure.txt
.endc
.end
