* Bias for the delta modulator and the comparators.  Each gate voltage comes
* from a diode-connected pFET fed by a fixed current, as the shared generator
* would make it.  Feed vdd from its own source where channel power is measured.
* supply_ramps: see the front-end bias.
.param supply_ramps = 0

.subckt bias_dm vdd vss vb_dm vb_cmp

* modulator amplifier tail, 80 nA
xdiode_dm vb_dm vb_dm vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
.if (supply_ramps == 1)
bref_dm vb_dm vss i = 80n * tanh(v(vb_dm, vss) / 0.1)
.else
iref_dm vb_dm vss 80n
.endif

* comparator tails, 30 nA
xdiode_cmp vb_cmp vb_cmp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 m=1
.if (supply_ramps == 1)
bref_cmp vb_cmp vss i = 30n * tanh(v(vb_cmp, vss) / 0.1)
.else
iref_cmp vb_cmp vss 30n
.endif
.ends bias_dm
