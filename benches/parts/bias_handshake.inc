* Handshake delay biases: diode-connected nFETs of the starving devices' size.
* The fixed currents come from supply and fall off within about 0.1 V of it
* (I * tanh(v / 0.1 V)), as a mirror output in triode does; see the front-end
* bias.
.subckt bias_handshake supply vb_d1 vb_d2 vss
bd1 supply vb_d1 i = 36n * tanh(v(supply, vb_d1) / 0.1)
xd1 vb_d1 vb_d1 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
bd2 supply vb_d2 i = 18n * tanh(v(supply, vb_d2) / 0.1)
xd2 vb_d2 vb_d2 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1
.ends bias_handshake
