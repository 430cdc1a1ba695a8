Kasdel delta modulator charge subtraction, reset release, comparator delay and release

.include benches/parts/bias_dm.inc
.include benches/parts/references.inc
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vb_dm vb_cmp bias_dm
xref vref vrefh vrefl 0 references

* CC-PGA stand-in, 100 kohm; steps and ramps for the comparator tests, set in .control
vpga_src pga_a 0 {vdd / 2}
vstep1 pga_b pga_a pulse(0 0 24u 5n 5n 1 1)
vstep2 pga_c pga_b pulse(0 0 34u 5n 5n 1 1)
vstep3 pga_d pga_c pulse(0 0 40u 5n 5n 1 1)
vramp4 pga_e pga_d pulse(0 0 41u 6u 5n 1 1)
vstep5 pga_f pga_e pulse(0 0 52u 5n 5n 1 1)
vramp6 pga_g pga_f pulse(0 0 53u 6u 5n 1 1)
rpga pga_g vpga 100k

* phases, 5 ns edges
* reset until 2 us; phi_l also at 0 us so that Crst's node starts defined
* ON at 5 us, S0 alone at 11 us (flush) and 14 us (injection only), OFF at 18 us
* ON comparator tripped by the ramp from 41 us, dumped at 49.1 us
* OFF comparator tripped by the ramp from 53 us, dumped at 61.1 us
vrst rst_dm 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vrst_n rst_dm_n 0 pwl(0 0 2u 0 2.005u {vdd})
vphi_h phi_h 0 pwl(0 0 5u 0 5.005u {vdd} 6u {vdd} 6.005u 0
+ 48u 0 48.005u {vdd} 49u {vdd} 49.005u 0)
vphi_h_n phi_h_n 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 6u 0 6.005u {vdd}
+ 48u {vdd} 48.005u 0 49u 0 49.005u {vdd})
vphi_l phi_l 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 18u 0 18.005u {vdd} 19u {vdd} 19.005u 0
+ 60u 0 60.005u {vdd} 61u {vdd} 61.005u 0)
vphi_l_n phi_l_n 0 pwl(0 0 1u 0 1.005u {vdd} 18u {vdd} 18.005u 0 19u 0 19.005u {vdd}
+ 60u {vdd} 60.005u 0 61u 0 61.005u {vdd})
vphi_s phi_s 0 pwl(0 0 6.1u 0 6.105u {vdd} 7.1u {vdd} 7.105u 0
+ 11u 0 11.005u {vdd} 13u {vdd} 13.005u 0 14u 0 14.005u {vdd} 15u {vdd} 15.005u 0
+ 19.1u 0 19.105u {vdd} 20.1u {vdd} 20.105u 0
+ 49.1u 0 49.105u {vdd} 50.1u {vdd} 50.105u 0 61.1u 0 61.105u {vdd} 62.1u {vdd} 62.105u 0)
vphi_s_n phi_s_n 0 pwl(0 {vdd} 6.1u {vdd} 6.105u 0 7.1u 0 7.105u {vdd}
+ 11u {vdd} 11.005u 0 13u 0 13.005u {vdd} 14u {vdd} 14.005u 0 15u 0 15.005u {vdd}
+ 19.1u {vdd} 19.105u 0 20.1u 0 20.105u {vdd}
+ 49.1u {vdd} 49.105u 0 50.1u 0 50.105u {vdd} 61.1u {vdd} 61.105u 0 62.1u 0 62.105u {vdd})

xdm vdd 0 vpga vdm vg vg vref vrefh vrefl vb_dm
+ phi_h phi_h_n phi_l phi_l_n phi_s phi_s_n rst_dm rst_dm_n delta_modulator
xon vdd 0 vdm vrefh on vb_cmp comparator
xoff vdd 0 vrefl vdm off vb_cmp comparator

.control
save vdd vdm vg vrefh vrefl on off phi_s xdm.reset_cap

* calibration: gain from vpga to vdm with a -5 mV step at 24 us
alter @vstep1[pulse] = [ 0 -5m 24u 5n 5n 1 1 ]
tran 5n 34u
meas tran vdm_rest find v(vdm) at = 23.9u
meas tran vdm_cal find v(vdm) at = 33.9u
meas tran vrefh_dc find v(vrefh) at = 23.9u
let gain = (vdm_cal - vdm_rest) / (-5m)
let step_low = (vrefh_dc - 20m - vdm_rest) / gain
let step_up = 30m / gain
let low_v = step_low
let up_v = step_up
alter @vstep1[pulse] = [ 0 $&low_v 24u 5n 5n 1 1 ]
alter @vstep2[pulse] = [ 0 $&up_v 34u 5n 5n 1 1 ]

* Release tests.  vdm is set 40 mV inside each threshold and ramped at
* 10 mV/us to 20 mV past it, so the comparator trips on the ramp before
* phi_h.  The deltas of this calibration run place the start after the dump.
meas tran vdm_cal_on_a find v(vdm) at = 4.9u
meas tran vdm_cal_on_b find v(vdm) at = 10.9u
meas tran vrefl_dc find v(vrefl) at = 23.9u
let delta_cal = vdm_cal_on_b - vdm_cal_on_a
let on_start_v = -50m / gain
let on_ramp_v = 60m / gain
let off_start_v = (vrefl_dc + 40m - (vrefh_dc + 20m + delta_cal)) / gain
let off_ramp_v = -60m / gain
alter @vstep3[pulse] = [ 0 $&on_start_v 40u 5n 5n 1 1 ]
alter @vramp4[pulse] = [ 0 $&on_ramp_v 41u 6u 5n 1 1 ]
alter @vstep5[pulse] = [ 0 $&off_start_v 52u 5n 5n 1 1 ]
alter @vramp6[pulse] = [ 0 $&off_ramp_v 53u 6u 5n 1 1 ]
print gain

tran 5n 63u

* reset release
meas tran vdm_in_reset find v(vdm) at = 1.9u
meas tran vdm_released find v(vdm) at = 4.9u
let reset_step_mv = 1000 * (vdm_released - vdm_in_reset)

* ON subtraction
meas tran vg_on_before find v(vg) at = 4.9u
meas tran vcap_on find v(xdm.reset_cap) at = 6u
meas tran vg_on_end find v(vg) at = 7.1u
meas tran vdm_on_after find v(vdm) at = 10.9u
let delta_on_mv = 1000 * (vdm_on_after - vdm_released)
let residue_on_pct = 100 * abs(vg_on_end - vg_on_before) / abs(vcap_on - vg_on_before)

* S0 alone
meas tran vdm_s0_before find v(vdm) at = 13.9u
meas tran vdm_s0_after find v(vdm) at = 17.9u
let s0_injection_mv = 1000 * (vdm_s0_after - vdm_s0_before)

* OFF subtraction
meas tran vg_off_before find v(vg) at = 17.9u
meas tran vcap_off find v(xdm.reset_cap) at = 19u
meas tran vg_off_end find v(vg) at = 20.1u
meas tran vdm_off_after find v(vdm) at = 23.9u
let delta_off_mv = 1000 * (vdm_off_after - vdm_s0_after)
let residue_off_pct = 100 * abs(vg_off_end - vg_off_before) / abs(vcap_off - vg_off_before)
let crst_residue_pct = max(residue_on_pct, residue_off_pct)

* ON comparator, vdm from 20 mV below vrefh to 10 mV above
meas tran vdm_cmp_low find v(vdm) at = 33.9u
meas tran vdm_cmp_high find v(vdm) at = 39.9u
meas tran vrefh_cmp find v(vrefh) at = 33.9u
let cmp_start_mv = 1000 * (vdm_cmp_low - vrefh_cmp)
let cmp_end_mv = 1000 * (vdm_cmp_high - vrefh_cmp)
let vdm_mid = (vdm_cmp_low + vdm_cmp_high) / 2
let mid_v = vdm_mid
meas tran vdd_level find v(vdd) at = 33.9u
let half_v = vdd_level / 2
meas tran t_input when v(vdm) = $&mid_v rise = 1 from = 34u
meas tran t_output when v(on) = $&half_v rise = 1 from = 34u
let cmp_delay_us = 1e6 * (t_output - t_input)

* Comparator release after a dump.  Each trip must fall inside its ramp,
* or the meas fails and voids the run.
meas tran t_on_trip when v(on) = $&half_v rise = 1 from = 41u to = 48u
meas tran t_on_dump when v(phi_s) = $&half_v rise = 1 from = 49u
meas tran t_on_free when v(on) = $&half_v fall = 1 from = 49u
meas tran t_off_trip when v(off) = $&half_v rise = 1 from = 53u to = 60u
meas tran t_off_dump when v(phi_s) = $&half_v rise = 1 from = 61u
meas tran t_off_free when v(off) = $&half_v fall = 1 from = 61u
meas tran vdm_on_trip find v(vdm) at = t_on_trip
meas tran vdm_off_trip find v(vdm) at = t_off_trip
meas tran vrefh_trip find v(vrefh) at = t_on_trip
meas tran vrefl_trip find v(vrefl) at = t_off_trip
let on_trip_mv = 1000 * (vdm_on_trip - vrefh_trip)
let off_trip_mv = 1000 * (vrefl_trip - vdm_off_trip)
let release_on_us = 1e6 * (t_on_free - t_on_dump)
let release_off_us = 1e6 * (t_off_free - t_off_dump)
let cmp_release_us = max(release_on_us, release_off_us)

print delta_on_mv delta_off_mv crst_residue_pct residue_on_pct residue_off_pct
print s0_injection_mv reset_step_mv cmp_delay_us cmp_start_mv cmp_end_mv
print cmp_release_us release_on_us release_off_us on_trip_mv off_trip_mv
.endc
.end
