Kasdel summing-node leakage against the pseudo-resistors: CC-PGA settled offset and modulator drift
.include benches/parts/bias_pga.inc
.include benches/parts/bias_dm.inc
.include benches/parts/references.inc
.options method=gear reltol=1e-4

* ngspice puts gmin across every junction, and at the default 1e-12 S that
* alone passes pA at these biases. We lower it to 1e-15 S, so each figure is
* the junction currents plus at most 1e-15 S per junction.
.options gmin=1e-15

* supplies, bias and references
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias_pga vdd_bias vb_pga 0 bias_pga
xbias_dm vdd_bias 0 vb_dm vb_cmp bias_dm
xref vref vrefh vrefl 0 references
vdelta delta 0 {vtheta}

* CC-PGA, high range, reset released
vsf vsf 0 {vdd / 2}
vgain gain 0 {vdd}
vrst rst 0 0
xpga vdd 0 vsf vpga vx vx vref vb_pga gain rst cc_pga

* DC hold across the CC-PGA's Cfb
* The amplifier holds vx at vref and the source sets vpga - vx, so the hold
* carries whatever the summing node would otherwise charge Cfb with. The
* inductor opens it for the ac run.
lhold_pga vpga hold_pga 1e14
vhold_pga hold_pga vx dc 0

* modulator, phases idle, reset released
vpga_dm vpga_dm 0 {vdd / 2}
vlow low 0 0
vhigh high 0 {vdd}
xdm vdd 0 vpga_dm vdm vg vg vref vrefh vrefl vb_dm
+ low high low high low high low high delta_modulator

* DC hold across the modulator's Cfb, as for the CC-PGA
lhold_dm vdm hold_dm 1e14
vhold_dm hold_dm vg dc 0
iac_dm 0 vg dc 0 ac 0

* Crst plate at vref, where the reset and every dump leave it. Its node has
* no DC path with the switches open and S0's channel leaks into vg from any
* other level, so the bench holds it.
lhold_plate xdm.reset_cap vref 1e14

.nodeset v(vx)={vdd / 2} v(vpga)={vdd / 2} v(vg)={vdd / 2} v(vdm)={vdd / 2}

.control
save vx vpga vg vdm delta vhold_pga#branch vhold_dm#branch

* operating point after reset
op
let hold_error = abs(v(vpga) - v(vx)) + abs(v(vdm) - v(vg))
if hold_error > 1e-4
  echo "error: the operating point lost its DC holds"
  quit 1
end
let pga_leak = -i(vhold_pga)
let dm_leak = -i(vhold_dm)
let theta = v(delta)

* outputs swept 200 mV either side
* At 70 C the hold current scatters by about 0.03 fA from one operating point
* to the next, which is most of what 20 mV moves it at ff. We fit a line to
* 41 points instead. The pseudo-resistors stay linear over this range.
dc vhold_pga -0.2 0.2 0.01
let offset = v(vpga) - v(vx)
let current = -i(vhold_pga)
let points = length(offset)
let span_error = abs(offset[0] + 0.2) + abs(offset[points - 1] - 0.2)
if span_error > 1e-4
  echo "error: the CC-PGA sweep lost its DC hold"
  quit 1
end
let centered = offset - mean(offset)
let pga_g = mean(centered * (current - mean(current))) / mean(centered * centered)

dc vhold_dm -0.2 0.2 0.01
let offset = v(vdm) - v(vg)
let current = -i(vhold_dm)
let points = length(offset)
let span_error = abs(offset[0] + 0.2) + abs(offset[points - 1] - 0.2)
if span_error > 1e-4
  echo "error: the modulator sweep lost its DC hold"
  quit 1
end
let centered = offset - mean(offset)
let dm_g = mean(centered * (current - mean(current))) / mean(centered * centered)

* modulator feedback capacitance in the loop
* A current into vg at 100 Hz, where the holds are open and the amplifier
* gain is flat, gives vdm = i / (j w C) with the loop's finite gain included.
alter iac_dm ac = 1
ac lin 1 100 100
let dm_cfb = 1 / (2 * pi * 100 * mag(v(vdm)))

* settled outputs, drift and event rate
* Each pseudo-resistor must return its node's leakage, so an output settles
* below vref for a leakage into its summing node. Until the modulator's own
* pseudo-resistor takes over, its Cfb takes the leakage, so vdm falls at
* leakage over Cfb.
let pga_offset_mv = -1e3 * op1.pga_leak / dc1.pga_g
let dm_offset_mv = -1e3 * op1.dm_leak / dc2.dm_g
let dm_drift = -op1.dm_leak / dm_cfb
let events = abs(dm_drift) / op1.theta

let pga_leak_fa = 1e15 * op1.pga_leak
let pga_g = dc1.pga_g
let dm_leak_fa = 1e15 * op1.dm_leak
let dm_g = dc2.dm_g
let dm_cfb_ff = 1e15 * dm_cfb
echo "pga_leak_fa = $&pga_leak_fa"
echo "pga_pseudo_g_s = $&pga_g"
echo "pga_offset_mv = $&pga_offset_mv"
echo "dm_leak_fa = $&dm_leak_fa"
echo "dm_pseudo_g_s = $&dm_g"
echo "dm_offset_mv = $&dm_offset_mv"
echo "dm_cfb_ff = $&dm_cfb_ff"
echo "dm_drift_v_per_s = $&dm_drift"
echo "background_events_per_s = $&events"
.endc
.end
