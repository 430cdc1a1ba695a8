CC-PGA reset release step
=========================

With the reset switch driven straight from the stretched reset, vpga settled
30 mV below vref after release in the high range, against 6 mV in the block
bench. The stretched reset falls slowly over its first 0.4 V, so the switch
stays partly on while the follower and the amplifier move charge through Cin,
and that charge returns 64 times larger at the output. The switch gate is now
buffered inside the cell and falls in under a nanosecond, the dummy is driven
one gate later, and the switch length was trimmed to 1.95 um. The step is
now +1.7 mV at tt.

A dummy of the full switch size had earlier overcompensated, to -70 to
-140 mV, before it was halved.

On the extracted layout the switch was trimmed again, to 0.93 um with a
0.6 um dummy (design failure note "False OFF event after a reset").
