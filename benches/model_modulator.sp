Kasdel delta modulator and comparators for the model: gain, trip points, hysteresis and delay
.include benches/parts/bias_dm.inc
.include benches/parts/references.inc

* Crst's node floats behind open switches, and the series resistor in the
* kit's MIM model makes the matrix singular there; rshunt fixes it.
.options rshunt=1e12

vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vb_dm vb_cmp bias_dm
xreferences vref vrefh vrefl 0 references

* CC-PGA output, about its output resistance at low frequency
vpga_source pga_source 0 dc {vdd / 2} ac 1
rpga pga_source vpga 100k

* phases idle, reset released
vlow low 0 0
vhigh high 0 {vdd}
xmodulator vdd 0 vpga vdm vg vg vref vrefh vrefl vb_dm low high low high low high
+ low high delta_modulator
xcomparator_on vdd 0 vdm vrefh cmp_on vb_cmp comparator
xcomparator_off vdd 0 vrefl vdm cmp_off vb_cmp comparator
xwire_vdm vdm 0 cparasitic c = 5f

* The pseudo-resistor passes too little for an operating point, so a bench
* inductor holds vdm at vg at DC. At 10 mHz it is 6e19 ohm, far above Cfb.
lhold vdm vg 1e21

* comparators alone, their input stepped from the reference
vstep_on on_in vrefh dc 0
xtrip_on vdd 0 on_in vrefh trip_on vb_cmp comparator
vstep_off off_in vrefl dc 0
xtrip_off vdd 0 vrefl off_in trip_off vb_cmp comparator
xwire_on trip_on 0 cparasitic c = 2f
xwire_off trip_off 0 cparasitic c = 2f

* comparator delay at 10 mV of overdrive: a third ON comparator, stepped
* from 20 mV below vrefh to 10 mV above at 2 us
vdelay_step delay_in vrefh pwl(0 -20m 2u -20m 2.005u 10m)
rdelay delay_in delay_gate 10k
xcomparator_delay vdd 0 delay_gate vrefh cmp_delay vb_cmp comparator
xwire_delay cmp_delay 0 cparasitic c = 2f

.control
save vpga vdm on_in off_in vrefh vrefl trip_on trip_off delay_in cmp_delay vdd

ac dec 20 10m 1meg
let modulator = v(vdm) / v(vpga)
wrdata modulator.dat real(modulator) imag(modulator)

* trip points, swept both ways so that hysteresis shows
dc vstep_on -40m 40m 0.1m
let input = v(on_in) - v(vrefh)
wrdata trip_on_up.dat input v(trip_on)
dc vstep_on 40m -40m -0.1m
let input = v(on_in) - v(vrefh)
wrdata trip_on_down.dat input v(trip_on)
dc vstep_off 40m -40m -0.1m
let input = v(off_in) - v(vrefl)
wrdata trip_off_down.dat input v(trip_off)
dc vstep_off -40m 40m 0.1m
let input = v(off_in) - v(vrefl)
wrdata trip_off_up.dat input v(trip_off)

* At 1e21 H the transient stops at its first time point, so the inductor
* drops to 1e9 H for it, still near 1e15 ohm over the 8 us run.
alter lhold 1e9
tran 10n 8u 0 10n
let overdrive = v(delay_in) - v(vrefh)
wrdata delay.dat overdrive v(cmp_delay) v(vdd)
.endc
.end
