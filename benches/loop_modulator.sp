Kasdel delta modulator loop gain, Tian probe between vg and vg_amp

.include benches/parts/bias_dm.inc
.include benches/parts/references.inc
.options method=gear reltol=1e-4

* Crst's node floats behind open switches, and the 55 mohm series resistor in
* the kit's MIM model makes the op matrix singular there; rshunt fixes it.
.options rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vb_dm vb_cmp bias_dm
xref vref vrefh vrefl 0 references

* CC-PGA stand-in: vref through 100 kohm, about its output resistance at low frequency
vpga_src pga_src 0 {vdd / 2}
rpga pga_src vpga 100k

* phases idle
vlow low 0 0
vhigh high 0 {vdd}

xdm vdd 0 vpga vdm vg vg_amp vref vrefh vrefl vb_dm
+ low high low high low high low high delta_modulator

* both comparators on vdm, as in the channel
xon vdd 0 vdm vrefh on vb_cmp comparator
xoff vdd 0 vrefl vdm off vb_cmp comparator

* Operating point after a reset.  The pseudo-resistor carries only aA while
* the junctions on vg leak fA, so without help the op puts vdm at a rail.  A
* bench inductor across Cfb holds vdm = vg at DC and is open above 0.1 Hz.
lhold vg vdm 1e14

* Tian probe: signal runs from vg into vg_amp
vprobe vg vg_amp dc 0 ac 0
iprobe 0 vg_amp dc 0 ac 0

.control
save vg vg_amp vdm vprobe#branch vdd#branch
op
let vdm_dc = v(vdm)
let vg_dc = v(vg)
let idd_na = -1e9 * i(vdd)
print vdm_dc vg_dc idd_na

* voltage injection, then current injection, from 10 Hz where the bench
* inductor no longer matters.  The loop gain is flat from about 100 Hz up to
* the amplifier pole, so its 1 kHz value is printed as the DC loop gain.
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 10 1G
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 1G

let tv = -ac1.v(vg) / ac1.v(vg_amp)
let ti = -i(vprobe) / (1 + i(vprobe))
let loop = (tv * ti - 1) / (2 + tv + ti)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop_gain.dat loop_db loop_deg
meas ac unity_gain_hz when loop_db = 0 fall = 1
meas ac phase_at_unity find loop_deg at = unity_gain_hz
meas ac dc_loop_gain_db find loop_db at = 1k
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg unity_gain_hz dc_loop_gain_db

.endc
.end
