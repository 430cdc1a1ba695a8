* Front-end bias generator (photoreceptor and source follower)
* Each fixed current is a B source that falls off within about 0.1 V of its
* far rail, as a mirror output in triode does: I * tanh(v / 0.1 V).  Above
* 0.5 V it is the full current to 1e-4, so it changes no operating point; it
* keeps a bias from being pulled past its rail while the supply ramps.

.subckt bias_front vdd vss vb_pr vcas vfb vb_sf

* photoreceptor load, mirrored 1:1 into M4
bpr vb_pr vss i = 20n * tanh(v(vb_pr, vss) / 0.1)
xpr vb_pr vb_pr vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 m=1

* follower current source, mirrored 1:1
bsf vb_sf vss i = 20n * tanh(v(vb_sf, vss) / 0.1)
xsf vb_sf vb_sf vdd vdd sg13_hv_pmos w=1u l=40u ng=1 m=1

* cascode gate, about 0.9 V
bcas vdd vcas i = 100n * tanh(v(vdd, vcas) / 0.1)
xcas vcas vcas vss vss sg13_hv_nmos w=0.5u l=20u ng=1 m=1

* feedback gate, 0.54 to 0.70 V over corners
* Its 1/f noise lands on vpr unfiltered, so the diode is drawn large (80 um2).
bfb vdd vfb i = 20n * tanh(v(vdd, vfb) / 0.1)
xfb vfb vfb vss vss sg13_hv_nmos w=2u l=40u ng=1 m=1
.ends bias_front
