* Handshake delay biases: diode-connected nFETs of the starving devices' size.
* supply_ramps: see the front-end bias; with 1 the currents come from supply.
.param supply_ramps = 0
.subckt bias_handshake supply vb_d1 vb_d2 vss
.if (supply_ramps == 1)
bd1 supply vb_d1 i = 36n * tanh(v(supply, vb_d1) / 0.1)
.else
id1 0 vb_d1 36n
.endif
xd1 vb_d1 vb_d1 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
.if (supply_ramps == 1)
bd2 supply vb_d2 i = 18n * tanh(v(supply, vb_d2) / 0.1)
.else
id2 0 vb_d2 18n
.endif
xd2 vb_d2 vb_d2 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
.ends bias_handshake
