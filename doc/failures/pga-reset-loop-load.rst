CC-PGA reset rang with the output load on vpga
==============================================

Once the 300 fF output load was added to vpga, the CC-PGA needed about 100 us
at tt and 148 us at ss_hot to settle within 10 mV after its reset switch closed
with the output 0.9 V away. The handshake holds the reset for about 50 us, so
a short periphery reset left the output wherever the ringing stopped. The step
left by the switch also grew to 43 mV at tt and 376 mV at ss_hot.

While the switch is closed the amplifier runs at unity gain, and a Tian probe
across the closed switch shows no phase margin there (crossover near 400 kHz
at tt). The output slews on the 40 nA sink, so the extra 300 fF also stretches
the slew and feeds the ringing. More Cc at the cascode node or a larger sink
did not move the crossover.

We now take CL off vpga while rst_sw is high and park its plate at vref. The
transmission gate opens on rst_sw, which also opens the vref switch and the
reset switch first, and rst_b closes it again afterwards, so vpga never touches
vref while vx is sampled. When the gate closes, CL is within the amplifier
offset of vpga, and the charge it takes does not reach vx. The settling fell to
38 us at tt and 46 us at ss_hot, and the step to 2.5 mV and -7.5 mV.

The unity-gain reset loop itself still has little margin, and at 70 C the
settling (46 us at ss_hot, 49 us at ff_hot) was longer than the 44 to 45 us
stretch. The stretch capacitor in the handshake cell went from 10 x 10 um to
12.5 x 12.5 um, and the stretch is now 68 to 77 us, 1.40 to 2.03 times the
settling over the corners (``pga_reset``, schematic).
