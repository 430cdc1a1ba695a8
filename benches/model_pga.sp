Kasdel CC-PGA for the model: closed-loop response in both ranges
.include benches/parts/bias_pga.inc
.include benches/parts/references.inc

* modulator input: 16 units into its virtual ground, plus wire
.subckt modulator_input in vg vss
xunits in vg cap_cmim w=2.5e-6 l=2.5e-6 m=16
xwire in vss cparasitic c = 10f
.ends modulator_input

vsupply vdd 0 {vdd}
xbias vdd vb_pga 0 bias_pga
xreferences vref vrefh vrefl 0 references
vgain gain_in 0 {vdd}
rgain gain_in gain 2k
vreset rst 0 0

* follower output as the source, about its output resistance
vin vin 0 dc 1.7 ac 1
rin vin vsf 1meg

xpga vdd 0 vsf vpga vx vx vref vb_pga gain rst cc_pga
xload vpga vmod 0 modulator_input
vmod vmod 0 {vdd / 2}

* The pseudo-resistor passes too little for an operating point, so a bench
* inductor holds vpga at vx at DC. At 10 mHz it is 6e19 ohm, far above Cfb.
lhold vpga vx 1e21
.nodeset v(vx) = {vdd / 2} v(vpga) = {vdd / 2}

.control
save vsf vpga
ac dec 20 10m 1meg
let pga = v(vpga) / v(vsf)
wrdata pga_high.dat real(pga) imag(pga)
alter vgain dc = 0
ac dec 20 10m 1meg
let pga = v(vpga) / v(vsf)
wrdata pga_wide.dat real(pga) imag(pga)
.endc
.end
