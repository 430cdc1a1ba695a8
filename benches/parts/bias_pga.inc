* CC-PGA bias: the tail and the output sink mirror this nFET diode from vss.
* The fixed current comes from supply and falls off within about 0.1 V of it
* (I * tanh(v / 0.1 V)), as a mirror output in triode does; see the front-end
* bias.

.subckt bias_pga supply vb_pga vss params: iref=20n
xdiode vb_pga vb_pga vss vss sg13_hv_nmos w=1u l=4u
bref supply vb_pga i = {iref} * tanh(v(supply, vb_pga) / 0.1)
.ends bias_pga
