Modulator pseudo-resistor carries no current
============================================

The two diode-connected pFETs across the modulator's Cfb have their bulk at
vdd, and in this kit they pass about 1e-22 A at 27 C. The junctions on vg leak
0.2 to 13 fA, with a sign that changes between 27 and 70 C, so vdm sat 0.87 V
below vg in the first DC run. The modulator therefore has no DC path of its
own between resets. Between resets the leakage drifts vdm by about 0.1 V/s
per fA, which the events themselves correct, and the reset switch across Cfb
sets the state after every channel reset. The 1 Hz high-pass corner of the
plan has no meaning for this stage as drawn. This is still open.

The ``leakage`` bench (``signoff sim`` at the four corners on the tree of
the CI run of 2026-12-21) holds vg to vdm at the operating point and puts
numbers on this. The pseudo-resistor and the open reset switch together
conduct 2.5e-15 to 3.3e-15 S, about half of it through the switch, so with
the 11 to 12 fF of Cfb the stage's time constant is 3 to 5 s. The leakage
into vg is 0.2 fA at tt but 40 fA at ss_hot and 145 fA at ff_hot, mostly
from the pFETs of S0 and of the reset switch, so at 70 C vdm would settle
15 to 44 V below vref and instead drifts down at 3.3 to 13.8 V/s. At
constant light that is 10 to 42 OFF events per second. The datasheet states
these figures.
