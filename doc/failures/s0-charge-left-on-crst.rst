S0 charge left on Crst
======================

Every event moved vdm by an extra -65 mV. When S0 opened, Crst kept half of
the switch's channel charge, and the next phi_h or phi_l recharge released it
onto vg. A second S0 dummy on the Crst plate takes it back, which made the ON
and OFF deltas symmetric.

Later the dump switch became complementary and lost both dummies (design
failure note "Dump switch leaves charge on the virtual ground").
