Kasdel static power: idle channel at 1 nA, photocurrent excluded
.include spice/kasdel_channel.spice
.include benches/parts/rig.inc

.param i_dark = 1n
.param t_from = 300u
.param t_stop = 500u
.csparam i_dark = {i_dark}
.csparam supply_level = {vdd}
.csparam threshold = {vdd / 2}
.csparam t_from = {t_from}
.csparam t_stop = {t_stop}

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vgain gain_in 0 0
vreset rst_n_in 0 pwl(0 0 60n 0 62n {vdd})
viph iph_ctl 0 {i_dark}

xrig vdd supply 0 iph_ctl gain_in rst_n_in req_on_n req_off_n ack_n rst event_valid
+ event_on error rig theta = {vtheta}
.control
shell ln -sf $ROOT/build/aer_ack.so aer_ack.so
save i(vdd) v(req_on_n) v(req_off_n)
tran 100n $&t_stop 0 5u

* the photocurrent is drawn from vdd through the photoreceptor
meas tran supply_current avg i(vdd) from = $&t_from to = $&t_stop
meas tran on_low min v(req_on_n) from = $&t_from to = $&t_stop
meas tran off_low min v(req_off_n) from = $&t_from to = $&t_stop
let channel_current = -supply_current - i_dark
let static_uw = 1e6 * supply_level * channel_current
let channel_na = 1e9 * channel_current
let idle = 1
if on_low < threshold | off_low < threshold
  let idle = 0
end
echo "idle = $&idle"
echo "channel_na = $&channel_na"
if idle > 0
  echo "static_uw = $&static_uw"
else
  echo "power: the channel sent events in the window, so no static figure"
end
.endc
.end
