CC-PGA reset from 0.9 V away through the handshake's reset stretch, switch step after reset, and closed-loop gain in both ranges
.include benches/parts/bias_pga.inc
.include benches/parts/bias_handshake.inc
.include benches/parts/references.inc
.options method=gear reltol=1e-4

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

vsupply vdd 0 {vdd}
xbias vdd vb_pga 0 bias_pga
xbias_hs vdd vb_d1 vb_d2 0 bias_handshake
xref vref vrefh vrefl 0 references

* the handshake stretches the periphery reset into rst_pga
xhs vdd 0 0 0 vdd rst vb_d1 vb_d2 req_on_n req_off_n phi_h phi_h_n phi_l phi_l_n
+ phi_s phi_s_n rst_dm rst_dm_n rst_pga handshake
xdut vdd 0 vsf vpga vx vx vref vb_pga gain rst_pga cc_pga
xload vpga vmod 0 modulator_load
vmod vmod 0 {vdd / 2}

* periphery reset, 2 ns edges through 2 kohm: power-up reset to 5 us, a long reset
* from 150 us to 300 us, a 60 ns reset at 650 us, and a reset from 750 us to 760 us
* with the gain change inside it
vperiph rst_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 150u 0 150.002u {vdd} 300u {vdd} 300.002u 0
+ 650u 0 650.002u {vdd} 650.062u {vdd} 650.064u 0 750u 0 750.002u {vdd} 760u {vdd} 760.002u 0)
rperiph rst_drive rst 2k

* The stretch holds rst_pga 68 to 82 us past the end of each reset, so every
* step below comes at least 100 us after the reset it follows.
* high range: vsf -15 mV at 100 us puts vpga 0.9 V above vref before the long
* reset, 2 mV up and back at 490 us and 540 us, -15 mV again at 610 us before the
* short reset; wide range from 755 us: 10 mV up and back at 900 us and 930 us
vin vsf 0 pwl(0 2.0 100u 2.0 100.5u 1.985 490u 1.985 490.5u 1.987 540u 1.987 540.5u 1.985
+ 610u 1.985 610.5u 1.970 900u 1.970 900.5u 1.980 930u 1.980 930.5u 1.970)
vgain gain 0 pwl(0 {vdd} 755u {vdd} 755.1u 0)

.control
save v(vpga) v(vx) v(rst) v(rst_pga) v(rst_dm) v(vdd)
tran 0.1u 960u 0 0.2u

meas tran supply find v(vdd) at=1u
let half = supply / 2

* reset settling within 10 mV of the value at the end of the long reset
meas tran long_start when v(rst_pga)=$&half rise=1
meas tran long_end when v(rst_pga)=$&half fall=2
let final_at = long_end - 1e-6
meas tran reset_final find v(vpga) at=$&final_at
let before_at = long_start - 1e-6
meas tran start_offset find v(vpga) at=$&before_at
let away_mv = (start_offset - reset_final) * 1e3
let settle_error = abs(v(vpga) - reset_final)
meas tran settle_at when settle_error=0.01 cross=last from=$&long_start to=$&final_at
let reset_settle_us = (settle_at - long_start) * 1e6
echo "reset_start_mv = $&away_mv"
echo "reset_settle_us = $&reset_settle_us"

* Transient roundoff on vx integrates to a false current of a few pA (a steady
* drift of vpga), so the switch step is taken against the drift just after it.

* output step caused by the switch when rst_pga falls
let released_at = long_end + 50e-6
let drift_at = long_end + 80e-6
meas tran released find v(vpga) at=$&released_at
meas tran drift_end find v(vpga) at=$&drift_at
let drift_high = (drift_end - released) / 30e-6
let reset_step_mv = (released - reset_final - drift_high * 50e-6) * 1e3
echo "reset_step_mv = $&reset_step_mv"

* settling after the long reset to within 2.5 mV of the settled line (80 to
* 100 us after the release), which takes out the leakage drift
let settled_at = long_end + 80e-6
let settled_end_at = long_end + 100e-6
meas tran settled find v(vpga) at=$&settled_at
meas tran settled_end find v(vpga) at=$&settled_end_at
let settled_slope = (settled_end - settled) / 20e-6
let fine_error = abs(v(vpga) - settled - settled_slope * (time - settled_at))
meas tran fine_at when fine_error=2.5e-3 cross=last from=$&long_end to=$&settled_at
let settle_fine_us = (fine_at - long_end) * 1e6
echo "settle_fine_us = $&settle_fine_us"

* modulator reset released after the CC-PGA's fine settling
meas tran dm_release when v(rst_dm)=$&half fall=2
let dm_delay_us = (dm_release - long_end) * 1e6
let dm_margin = dm_delay_us / settle_fine_us
echo "dm_delay_us = $&dm_delay_us"
echo "dm_margin = $&dm_margin"

* stretch of a 60 ns periphery reset, against the settling time
meas tran short_fall when v(rst)=$&half fall=3
meas tran short_release when v(rst_pga)=$&half fall=3
let stretch_us = (short_release - short_fall) * 1e6
let reset_margin = stretch_us / reset_settle_us
echo "stretch_us = $&stretch_us"
echo "reset_margin = $&reset_margin"

* output left by the short reset, against the long one
let short_end = short_release - 0.1e-6
meas tran short_final find v(vpga) at=$&short_end
let short_error_mv = (short_final - reset_final) * 1e3
echo "short_error_mv = $&short_error_mv"

* closed-loop gain from a step up and back, which cancels a steady drift
meas tran high_before find v(vpga) at=490u
meas tran high_up find v(vpga) at=540u
meas tran high_back find v(vpga) at=590u
let gain_high_db = 20 * log10(abs(2 * high_up - high_before - high_back) / 4e-3)
meas tran wide_before find v(vpga) at=900u
meas tran wide_up find v(vpga) at=930u
meas tran wide_back find v(vpga) at=960u
let gain_wide_db = 20 * log10(abs(2 * wide_up - wide_before - wide_back) / 20e-3)
echo "gain_high_db = $&gain_high_db"
echo "gain_wide_db = $&gain_wide_db"
.endc
.end
