* CC-PGA bias: the tail and the output sink mirror this nFET diode from vss.
* supply_ramps: see the front-end bias; with 1 the current comes from supply.
.param supply_ramps = 0

.subckt bias_pga supply vb_pga vss params: iref=20n
xdiode vb_pga vb_pga vss vss sg13_hv_nmos w=1u l=4u
.if (supply_ramps == 1)
bref supply vb_pga i = {iref} * tanh(v(supply, vb_pga) / 0.1)
.else
iref vss vb_pga dc {iref}
.endif
.ends bias_pga
