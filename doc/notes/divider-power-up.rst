Divider bench operating point
=============================

The first divider decks failed in the operating point: dynamic and true gmin stepping and source
stepping all failed, and the transient stopped with "timestep too small". The prescaler and the
counter each converge alone, but the divider with its kit buffers, clock inverters and PFD flop does
not, and raising ``itl1``, lowering ``gmin`` or adding ``rshunt`` did not help reliably. The bench now
skips the operating point (``uic``) and ramps both supplies from zero in 20 ps with ``div_run`` low, so
every flop starts from its reset state. ``div_run`` is released no earlier than 0.5 ns and four clock
cycles after the ramp, and the bench checks that DIV stays low over the last 0.25 ns before the
release.
