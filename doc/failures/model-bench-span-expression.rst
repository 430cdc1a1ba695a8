Model bench cannot read a theta span written as an expression
==============================================================

The first clean-clone CI run after the 180 mV theta case got its own span
(commit a9e0035 amended as 4d72a61, 2026-12-21) failed in ``make check``
before signoff ran: the test ``model_theta_ramp_from_the_decks`` reported
"theta_high.sp sets no span". The ``theta_high`` deck had set
``span = {vtheta > 0.25 ? 0.075 : 0.04}``, and the model bench reads the
ramp's span from the deck as a plain number, so that it can run the same
ramp on the model. It fails loudly rather than guess, as it should.

Fix: the theta decks set ``span`` and ``span_fine`` as plain numbers, and
``benches/parts/theta.inc`` picks one by the threshold
(``ramp_span``). The runs at 326 mV compute the same numbers as before, and
the figures at tt and of the 180 mV case did not move (``signoff sim
theta_high`` and ``signoff sim model`` at tt, 2026-12-21).
