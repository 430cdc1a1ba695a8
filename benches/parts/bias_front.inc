* Front-end bias generator (photoreceptor and source follower)
* supply_ramps is 0 where the bench supply is constant, and 1 in a deck whose
* supply ramps from 0 V, which sets it after its includes (ngspice takes the
* last definition).  With 1 every fixed bias current falls off within about
* 0.1 V of its far rail, I * tanh(v / 0.1 V), as a mirror output in triode
* does, so no bias is pulled past a rail while the supply is low.  Above 0.5 V
* that is the full current to 1e-4.  The other benches keep ideal currents:
* any change to their netlists reorders their time steps, and with the kit
* model's Newton failures (design failure note "Event transients stop with
* timestep too small") that moved a stop from one event bench to another.
.param supply_ramps = 0

.subckt bias_front vdd vss vb_pr vcas vfb vb_sf

* photoreceptor load, mirrored 1:1 into M4
.if (supply_ramps == 1)
bpr vb_pr vss i = 20n * tanh(v(vb_pr, vss) / 0.1)
.else
ipr vb_pr vss 20n
.endif
xpr vb_pr vb_pr vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 m=1

* follower current source, mirrored 1:1
.if (supply_ramps == 1)
bsf vb_sf vss i = 20n * tanh(v(vb_sf, vss) / 0.1)
.else
isf vb_sf vss 20n
.endif
xsf vb_sf vb_sf vdd vdd sg13_hv_pmos w=1u l=40u ng=1 m=1

* cascode gate, about 0.9 V
.if (supply_ramps == 1)
bcas vdd vcas i = 100n * tanh(v(vdd, vcas) / 0.1)
.else
icas vdd vcas 100n
.endif
xcas vcas vcas vss vss sg13_hv_nmos w=0.5u l=20u ng=1 m=1

* feedback gate, 0.54 to 0.70 V over corners
* Its 1/f noise lands on vpr unfiltered, so the diode is drawn large (80 um2).
.if (supply_ramps == 1)
bfb vdd vfb i = 20n * tanh(v(vdd, vfb) / 0.1)
.else
ifb vdd vfb 20n
.endif
xfb vfb vfb vss vss sg13_hv_nmos w=2u l=40u ng=1 m=1
.ends bias_front
