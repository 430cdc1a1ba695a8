* Bench photodiode: 10 x 10 um deep n-well to substrate junction, its
* photocurrent and the photocurrent's shot noise.  The photocurrent follows
* net iph_ctl in volts (1 V = 1 A); inoise is the DC photocurrent whose shot
* noise .noise sees.

.subckt photodiode pd vss iph_ctl params: inoise=1e-9
* Not dantenna: its breakdown fit passes 23 to 162 pA at 0.5 V of reverse
* bias, against the 100 pA background.  This one is about 25 fF and 2 to
* 2.5 pA, most of it ngspice's gmin across the model's four junctions.
xjunction pd vss ddnwpsub l=10u w=10u

* photocurrent, out of the cathode
bphoto pd vss i = v(iph_ctl)

* shot noise 2qI
* A resistor shorted by a 0 V source drives its noise current 4kT/R through
* the source, and R = 2kT/(qI) makes that 2qI.  The F source copies it into
* the cathode without loading it; the resistor is held at 27 C to match R.
vshot shot 0 dc 0
rshot shot 0 r = {2 * 1.380649e-23 * 300.15 / (1.602177e-19 * inoise)} temp = 27
fshot pd vss vshot 1
.ends photodiode
