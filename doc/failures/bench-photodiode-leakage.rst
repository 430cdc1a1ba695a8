Bench photodiode leaks through its breakdown fit
================================================

The channel benches first used the kit's dantenna of 10 x 10 um as the
photodiode. Its model is fitted for reverse breakdown, and at the 0.4 to 0.5 V
of reverse bias that the photoreceptor sets it passes 23 pA at ss_cold, 53 pA
at tt and 162 pA at ff_hot. That is comparable with the 100 pA background. The
feedback pFET carried the leak as well, so vpr moved only 33.5 mV per e-fold
of photocurrent between 100 pA and 1 nA at tt, and the contrast gain fell
most at ff_hot.

The bench photodiode is now the deep n-well to substrate junction ddnwpsub of
10 x 10 um. The dark bench holds it at the pd voltage that the photoreceptor
sets at 100 pA and reads 2.0 pA at tt and at most 2.5 pA (ss_hot) over the
corners, against a limit of 3 pA. Nearly all of that is ngspice's gmin of
1e-12 S across the model's four junction elements, which every channel bench
sees as well. At a gmin of 1e-15 S the junction itself passes 0.004 pA at tt
and 0.57 pA at 70 C. vpr now moves 39.6 mV (1.53 UT) per e-fold at 100 pA at
tt.

The new junction is about 25 fF instead of 85 fF. That raised the
photoreceptor crossover by about 1.5 times and cut the 10 nA phase margin
from 60.7 to 52.6 degrees at tt. A 55 fF cap_cmim from pd to vss inside the
photoreceptor brings the input back to about 85 fF, and the worst margin over
the corners is 59.9 degrees (ff_hot, 10 nA). The in-band noise did not move
(43.1 uV at tt).
