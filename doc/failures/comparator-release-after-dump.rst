Comparator slow to release after a dump
=======================================

The comparators took 0.56 to 0.64 us at tt to release after a dump, measured
in ``modulator_step``, against 0.33 us. While tripped, the first-stage output
ran up to about 2.5 V, and after the dump the 30 nA tail had to pull it back
down to the 0.5 V threshold of the second stage. A small nFET clamp from the
first-stage output to the second-stage output now holds the node near 0.65 V
once the second stage is low, and the second-stage pull-up runs at 120 nA
only while the comparator is tripped. The release is 0.23 to 0.27 us at every
corner.

The modulator residue on Crst was mostly the comparator input charge on vdm.
We tie the input pair's bulk to its tail, which cut the residue at ss_hot
from 1.02 % to 0.71 % with the same pair size.
