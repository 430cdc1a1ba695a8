* Bench bias generator: every bias is the gate of a diode-connected kit
* transistor fed by a fixed current, as a shared generator would make it.
* One set serves every bench and corner.

.include benches/parts/bias_front.inc
.include benches/parts/bias_pga.inc
.include benches/parts/bias_dm.inc
.include benches/parts/bias_handshake.inc

.subckt bias_generator supply vss vb_pr vcas vfb vb_sf vb_pga vb_dm vb_cmp vb_d1 vb_d2
xfront supply vss vb_pr vcas vfb vb_sf bias_front
xpga supply vb_pga vss bias_pga
xmodulator supply vss vb_dm vb_cmp bias_dm
xhandshake supply vb_d1 vb_d2 vss bias_handshake
.ends bias_generator
