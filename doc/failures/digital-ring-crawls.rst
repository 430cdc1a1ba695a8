Periphery logic advanced only at analog time points
===================================================

With a maximum analog step of 5 us, the periphery first released the pixel
reset after 200 us instead of two clocks, and a request was not
acknowledged. d_cosim runs the acknowledge logic only when an analog time
point is accepted, so a clock that reaches no analog node leaves the logic a
whole analog step late. Removing the clock's analog node again, to save time
points, gave an acknowledge 1.27 us after the request at tt.

The clock therefore reaches the analog side, but through a toggle flip-flop,
so only the rising edges, which the logic uses, become analog time points.
That halves the points the clock costs, and the clock still runs only while
a request, the acknowledge or a reset is pending.
