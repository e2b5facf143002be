Register gains
==============

The PI filter's gains are set by four shift fields of the GAINS register, with Kp = 2^-a + 2^-b and
Ki = 2^-c + 2^-d per cycle, and a field of 0 adds nothing. Their reset values are the gains at the
loop's design point (a crossover of 8.5 MHz with the zero about five times lower).

=====  =====  ======  ==========================
Gain   Shift  Shift   Value
=====  =====  ======  ==========================
Kp     a = 1  b = 3   0.625 LSB per unit
Ki     c = 5  d = 0   0.03125 LSB per unit, cycle
=====  =====  ======  ==========================

The reset values are written once, as the localparams ``KP_SHIFT_A_RESET`` to ``KI_SHIFT_D_RESET`` of
the register block. ``model.registers.reset_gains`` reads them from there, and the co-simulation
presets and the bench script take their gain defaults from the same reader. A missing, doubled or
unreadable field stops the reader with ``RegisterError``.

The earlier defaults, Kp = 0.5625 and Ki = 0.0234, crossed over lower. On the typical example they
gave 8.8 to 9.1 MHz at every N with the loop gain 25% low, under the specification's 10 MHz floor.
``design_gains`` ranks the shift pairs by their distance from the design point and keeps the first
whose discrete loop holds at least 50° and 10 to 25 MHz at both ends of the ±25% spread, and on the
typical example that is the pair above.

Band search now measures the chosen band's DCO gain and scales the error, so the loop runs at the
design point whatever the corner (the note "Gain scaling after band search"). ``margin_cases``
judges the loop rows at the scaled gain, and ``margin_cases(params, gain_scaling=False)`` gives the
fixed gains' margins.
