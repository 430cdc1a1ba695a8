Photoreceptor loop gain with a Tian probe, loaded by the source follower
.include benches/parts/photodiode.inc
.include benches/parts/bias_front.inc
.options method=gear reltol=1e-4

* supplies
* The generator has its own source so that vdd carries channel current only.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vb_pr vcas vfb vb_sf bias_front

* front end
xpr vdd 0 pd pd_return vpr vb_pr vcas vfb photoreceptor
xsf vdd 0 vpr vsf vb_sf source_follower

* CC-PGA input, 64 units of 1.6 x 1.6 um into a virtual ground at vdd/2
xload vsf virtual_ground cap_cmim w=1.6u l=1.6u m=64
vvirtual virtual_ground 0 {vdd / 2}

* photodiode, iph_ctl in A per V
xphoto pd 0 iph_ctl photodiode
viph iph_ctl 0 dc 100p

* Tian probe between pd (M1 gate) and pd_return (feedback side)
vprobe pd pd_return dc 0 ac 1
iprobe 0 pd dc 0 ac 0

.control
* vpr per e-fold of photocurrent at 100 pA
op
set vpr_background = "$&v(vpr)"
alter viph dc = 271.8p
op
let vpr_efold = 1e3 * (v(vpr) - $vpr_background)
echo "vpr_efold_100p_mv = $&vpr_efold"

set worst = 180
set sf_worst = 1
foreach current 100p 1n 10n
  alter viph dc = $current
  alter vprobe acmag = 1
  alter iprobe acmag = 0

  * operating point
  op
  let vpr_level = v(vpr)
  let vds_m3 = v(vpr) - v(pd)
  let vds_m1 = v(xpr.cascode)
  let vsd_source = v(vdd) - v(vsf)
  let supply = -1e9 * i(vdd)
  echo "vpr_{$current}_v = $&vpr_level"
  echo "vds_m3_{$current}_v = $&vds_m3"
  echo "vds_m1_{$current}_v = $&vds_m1"
  echo "vsd_sf_source_{$current}_v = $&vsd_source"
  echo "supply_{$current}_na = $&supply"

  * voltage injection
  ac dec 20 1m 1g
  set injection = $curplot
  let follower_ratio = vm(vsf) / vm(vpr)
  meas ac sf_gain_{$current} find follower_ratio at = 100
  let sf_this = sf_gain_{$current}
  if sf_this < $sf_worst
    set sf_worst = "$&sf_this"
  end

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1m 1g

  * Tian combination, T = (Tv*Ti - 1)/(Tv + Ti + 2)
  let tv = -{$injection}.v(pd_return) / {$injection}.v(pd)
  let ti = i(vprobe) / (1 - i(vprobe))
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  wrdata loop_gain_{$current}.dat gain_db phase_deg
  let dc_gain = gain_db[0]
  echo "loop_gain_dc_{$current}_db = $&dc_gain"
  meas ac ugf_{$current}_hz when gain_db = 0 fall = 1
  meas ac phase_at_ugf_{$current}_deg find phase_deg at = ugf_{$current}_hz
  let margin = 180 + phase_at_ugf_{$current}_deg
  echo "pm_{$current}_deg = $&margin"
  if margin < $worst
    set worst = "$&margin"
  end
end
echo "phase_margin_deg = $worst"
echo "sf_gain = $sf_worst"
.endc
.end
