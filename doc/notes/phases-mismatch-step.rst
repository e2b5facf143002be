Mismatch bench: timestep stall and late release
===============================================

The mismatch deck (``benches/mismatch_seed.sp``) starts the DCO from its operating point with
the ring held by ``.ic`` and lets the step follow the truncation error. With a largest step of
10 ps, seed 1 at band 14 stopped at 0.22 ns with "timestep too small" and the trouble at
bias_en, and with the Gear method or with the enables' source resistors at 1 Ohm it stopped the
same way (at ph_en or bias_en). The DCO's tuning deck showed the same stall at 0.07 to 0.14 ns.
With a largest step of 5 ps or 3 ps the same deck ran through. The bench takes 5 ps for the
first run, which only measures the frequency, and 3 ps for the run that measures the spacings.

In the first runs from the operating point, PH[7:0] stayed low until about 0.8 ns, because the
enable flip-flops came out of the operating point in their reset state and waited for two
divider clock edges. A first run of 1.2 ns then saw two PH0 edges at 2.45 GHz, and the seed
failed. The deck now sets the two flip-flop outputs high with ``.ic``, the state they reach two
divider clock cycles after ph_en, so the phases run from the first ring cycle. Mismatch moved
the DCO from 2.45 to 4.55 GHz at band 14 and mid-scale over these runs, so the first run is
long enough for three PH0 edges at 65 % of the target frequency, and the corrective run may
change the band.
