Bench photodiode dark current at the photoreceptor's operating point
.include benches/parts/photodiode.inc
.include benches/parts/bias_front.inc

* supplies
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vb_pr vcas vfb vb_sf bias_front

* photoreceptor at the 100 pA background
xpr vdd 0 pd pd vpr vb_pr vcas vfb photoreceptor
xphoto pd 0 iph_ctl photodiode
viph iph_ctl 0 dc 100p

* dark photodiode held at the same cathode voltage
edark hold 0 pd 0 1
vsense hold pd_dark dc 0
xdark pd_dark 0 0 photodiode

.control
* at the default gmin, as every channel bench sees the photodiode
op
let pd_v = v(pd)
let dark_pa = 1e12 * i(vsense)
echo "pd_v = $&pd_v"
echo "dark_pa = $&dark_pa"

* junction alone
* gmin (1e-12 S) sits across each of the model's four junctions, so a
* second operating point at 1e-15 S shows what the junction passes itself.
option gmin = 1e-15
op
let junction_pa = 1e12 * i(vsense)
echo "junction_pa = $&junction_pa"
.endc
.end
