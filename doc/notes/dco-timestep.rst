DCO tuning run time step
========================

With ngspice's default charge tolerance (chgtol 1e-14 C) the truncation-error estimate never limits
the step of the tuning runs, because the ring nodes carry charges of a few femtocoulombs. The step
then sits on its cap, and the cap alone sets the accuracy. A 5 ps cap put the frequency 0.20 to
0.26 % under the 1 ps result at band 9 (tt, three codes), and caps of 10 and 20 ps stopped with
"timestep too small" within the first 0.25 ns, with the first free node (bias_en) named as the
trouble, which is how a device evaluation that fails shows up.

With chgtol 1e-16 and a 10 ps cap, truncation error set the step (375 accepted steps a nanosecond,
about 2.7 ps on average, short on the edges and long between them), and the frequency was within
0.08 % of the 1 ps result at 71 s of CPU against 103 s. A charge tolerance of 3e-16 with the same
cap failed like the larger caps, and gear integration with 3e-16 was 0.18 to 0.24 % low. In the
first band table at tt one run of eleven slots with chgtol 1e-16 and the 10 ps cap also stopped
with "timestep too small" at 4.7 ns, so the tuning runs use trap with chgtol 1e-16 and a 5 ps
cap. The cap then only bounds the long steps between edges, and a run of eleven slots took 3,400
to 3,900 accepted steps, as many as with the 10 ps cap.
