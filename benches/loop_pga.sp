CC-PGA loop gain with a Tian probe in both gain settings, amplifier gain and pseudo-resistor current
.include benches/parts/bias_pga.inc
.include benches/parts/references.inc
.options method=gear reltol=1e-4

* modulator input: 16 units into its virtual ground at vref, plus wire
.subckt modulator_load in vg vss
xcm1 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm2 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm3 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm4 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm5 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm6 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm7 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm8 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm9 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm10 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm11 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm12 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm13 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm14 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm15 in vg cap_cmim w=2.5e-6 l=2.5e-6
xcm16 in vg cap_cmim w=2.5e-6 l=2.5e-6
xwire in vss cparasitic C=10f
.ends modulator_load

.param gsel=1 vac=0 iac=0 sac=0 offset=0

vsupply vdd 0 {vdd}
xbias vdd vb_pga 0 bias_pga
xref vref vrefh vrefl 0 references
vin vsf 0 dc 2.0 ac {sac}
vgain gain 0 {vdd * gsel}
vrst rst 0 0

* loop under test
xdut vdd 0 vsf vpga vx vx_amp vref vb_pga gain rst cc_pga
xload vpga vmod 0 modulator_load
vmod vmod 0 {vdd / 2}

* Tian probe, voltage source from vx to vx_amp and current into vx
vprobe vx vx_amp dc 0 ac {vac}
iprobe 0 vx dc 0 ac {iac}

* DC hold across Cfb. At 70 C the summing node leaks more than the
* pseudo-resistor conducts, so the open loop has no useful DC point. The
* inductor holds vpga where a reset leaves it (offset 0) and is open above
* 10 mHz. With an offset the amplifier still holds vx at vref and the output
* sits that far away, so the hold carries the cell's own pseudo-resistor current.
lhold vpga hold 1e18
vhold hold vx dc {offset}
* the output guess follows the hold's offset; at sf the +0.9 V point found
* no operating point from the one at vref
.nodeset v(vx)={vdd / 2} v(vx_amp)={vdd / 2} v(vpga)={vdd / 2 + offset}

.control

* A failed operating point falls back to a transient one, in which the hold
* carries no current and the output rails. Void the run if the hold is broken.

* operating point after reset
op
let hold_error = abs(v(vpga) - v(vx))
if hold_error > 1e-3
  echo "error: operating point lost the DC hold"
end
let supply_na = -i(vsupply) * 1e9
echo "supply_na = $&supply_na"
let leak_zero = i(vhold)

* pseudo-resistor current against the same hold without offset, which
* removes the junction leakage and the roundoff of the Cin units on vx
alterparam offset=0.9
reset
op
let hold_error = abs(v(vpga) - v(vx) - 0.9)
if hold_error > 1e-3
  echo "error: operating point lost the DC hold at +0.9 V"
end
let rpseudo_pos_pa = abs(i(vhold) - op1.leak_zero) * 1e12
echo "rpseudo_pos_pa = $&rpseudo_pos_pa"
alterparam offset=-0.9
reset
op
let hold_error = abs(v(vpga) - v(vx) + 0.9)
if hold_error > 1e-3
  echo "error: operating point lost the DC hold at -0.9 V"
end
let rpseudo_neg_pa = abs(i(vhold) - op1.leak_zero) * 1e12
echo "rpseudo_neg_pa = $&rpseudo_neg_pa"
alterparam offset=0

* high-pass corner, high range
alterparam sac=1
reset
ac dec 20 1e-3 1e4
let cl_db = db(v(vpga))
meas ac band_high_db find cl_db at=1e3
let edge_db = band_high_db - 3
meas ac hp_corner_hz when cl_db=$&edge_db rise=1
echo "hp_corner_hz = $&hp_corner_hz"
alterparam sac=0

* high range
alterparam gsel=1
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e-2 1e8
let vvolt = v(vx)
let ivolt = i(vprobe)
let amp_db = db(v(vpga)/(v(vx_amp) - v(vref)))
meas ac opamp_gain_db find amp_db at=1e-2
echo "opamp_gain_db = $&opamp_gain_db"
set volt_plot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e-2 1e8
let vcur = v(vx)
let icur = i(vprobe)
let vvolt = {$volt_plot}.vvolt
let ivolt = {$volt_plot}.ivolt
let tloop = -1/(1 - 1/(2*(ivolt*vcur - vvolt*icur) + vvolt + icur))
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
let tdb = db(tloop)
wrdata loop_gain_high.dat tdb tphase
meas ac ugf_high_hz when tmag=1 fall=1
meas ac phase_high find tphase when tmag=1 fall=1
meas ac loop_gain_high_db find tdb at=1
let pm_high_deg = 180 + phase_high
echo "pm_high_deg = $&pm_high_deg"
echo "ugf_high_hz = $&ugf_high_hz"
echo "loop_gain_high_db = $&loop_gain_high_db"
set high_plot = $curplot

* wide range
alterparam gsel=0
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e-2 1e8
let vvolt = v(vx)
let ivolt = i(vprobe)
set volt_plot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e-2 1e8
let vcur = v(vx)
let icur = i(vprobe)
let vvolt = {$volt_plot}.vvolt
let ivolt = {$volt_plot}.ivolt
let tloop = -1/(1 - 1/(2*(ivolt*vcur - vvolt*icur) + vvolt + icur))
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
let tdb = db(tloop)
wrdata loop_gain_wide.dat tdb tphase
meas ac ugf_wide_hz when tmag=1 fall=1
meas ac phase_wide find tphase when tmag=1 fall=1
meas ac loop_gain_wide_db find tdb at=1
let pm_wide_deg = 180 + phase_wide
echo "pm_wide_deg = $&pm_wide_deg"
echo "ugf_wide_hz = $&ugf_wide_hz"
echo "loop_gain_wide_db = $&loop_gain_wide_db"

let pm_high_deg = {$high_plot}.pm_high_deg
let phase_margin_deg = min(pm_high_deg, pm_wide_deg)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
