Dump switch leaves charge on the virtual ground
===============================================

In the ramps of ``theta_high`` at tt each ON dump moved vdm by -368 mV and
each OFF dump by +456 mV (line fits of vdm before and after the dump), while
Crst carried charges equal within 7 %. When phi_s opened, vdm stepped up by
about 42 mV after either dump, so theta OFF read 1.25 times theta ON, and
1.17 to 1.51 times over the corners. The block bench, with a 100 kohm
stand-in for the CC-PGA and ideal 5 ns phases, reported 397 and 418 mV and
missed most of it.

Cause, in three parts:

- S0 was an nFET (0.6/0.45 um) with a half-size dummy on vg. The virtual
  ground is by far the larger capacitance, so most of the channel charge
  went there, and the dummy took back only half of it.
- The amplifier's pair and mirror were unequal devices (a 0.5 um diode
  against a 2 um output), and the narrow-width shift put vg 10.5 mV below
  vref, which made the ON and OFF charges differ.
- Crst's switched plate carries about 3.7 fF of junctions and wire on its
  10 fF, so the mean delta was 394 mV against vtheta = 326 mV.

Fix: S0 and the modulator reset switch are complementary (nFET 0.3/0.6 and
pFET 0.43/0.4 for S0, with no dummies), and each pair is driven from sharp
edges one inverter apart, because phi_s falls slowly over its first volt
and the nFET opened 7 ns before the pFET. The pair and the mirror are made
of equal units (2/2 um and 0.5/8 um). Crst is 2.2 x 2.2 um, so that Crst
and its plate's parasitic move vdm by vtheta. ``modulator_step`` now runs
the follower, the CC-PGA, the modulator, both comparators, the handshake
and the periphery, and takes every figure from line fits around each dump.

Result (``modulator_step`` and ``theta_high`` in the CI run of 2026-12-21,
extracted CC-PGA, other cells schematic): deltas 313 to 324 mV ON and 315
to 319 mV OFF over the corners (319 and 317 mV at tt), vg - vref at the
dump -2.2 to -3.0 mV, and theta OFF over theta ON 0.995 to 1.015.

Still missed: the step of vdm when phi_s opens, -6.2 to +13.0 mV against
+-5 mV at ss_cold, ss_hot and ff_hot (-3.7 mV at tt). The mean of the ON
and OFF steps, which is the switch's own charge, is -5.4 to +5.3 mV. The
rest has opposite signs for ON and OFF, and it comes from the loop, because
the dump's kick reaches vpga through Cin and the CC-PGA relaxes over
several microseconds after phi_s opens. The attempts are recorded below.

1. nFET S0 with a half-size dummy (as first built): +42 mV after either
   dump at tt (review run).
2. Complementary S0 with its own gate drivers (the fix above): -6.2 to
   +13.0 mV at the three corners, -3.7 mV at tt.
3. The same with Delay2 about 0.5 us longer (C_d2 2.6 x 2.6 um), so that
   phi_s holds longer: -10.4 to +11.0 mV, and -6.2 mV at tt. Not kept.

A larger mirror for a smaller offset spread made the dump ring and gave
+-16 to 18 mV, so it was not kept either.
