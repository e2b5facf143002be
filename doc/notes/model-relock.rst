Relock with a 16-cycle boost
============================

The relock sequence with Kp x2 and Ki x4 for 16 cycles reads 332 ns worst case on the typical
example (``relock_worst`` with seed 1 and 200 trials), against the specification's 250 ns. The worst
trials combine a restart offset near 0.56 ns with a drift that adds about 0.3 ns during the seven
open-loop cycles, so the loop starts about 0.85 ns off. The doubled Kp drives FINE onto a rail for
about ten cycles, and the integrator, which only saturates, runs on toward the rail meanwhile.
When the gains drop back after 16 cycles, a tail of 100 to 400 ps is left to decay with the normal
zero (about 80 ns), and that tail sets the time.

Two changes in the logic fix it. Keeping the raised gains for 40 cycles lets the tail decay with
the raised zero and gives 212 ns worst case (``boost=(1, 2, 40)``). Also freezing the integrator
while the PI output lies beyond a FINE rail gives 176 ns (``hold_at_rail=True``), and with it 28
raised cycles are enough. The raised loop has 41° of margin at nominal gain and 34° at +25%, which
is acceptable for a transient. The PI filter in the logic drops an integrator step toward a rail while the output lies beyond it,
and the model does the same by default. The boost length is ``BOOST_CYCLES_RESET`` (40) of the
register block, which the model reads.

Wake slower than the wait
-------------------------

The logic releases the divider ``WAKE_WAIT`` cycles after the enables rise, whether or not the ring
has settled, so the model no longer refuses a wake time longer than the wait. The relock loop runs
its DCO at its own frequency times 1 - exp(-t/τ), with t counted from the enables and τ set so that
the rise reaches the wake-up bench's 0.5 % tolerance at the measured wake time. Wake times of 0.9 to
1.6 ns leave the first reading at the release exactly on the settled frequency, so every relock
figure is unchanged. On the typical example (``relock_time`` with seed 1 and a 1 % drift) the
relock reads 160 ns for any wake up to the 40 ns wait, 172 ns for an 80 ns wake, 216 ns for 120 ns
and 436 ns for 240 ns. With the model parameters of a tt blocks run the worst of 200 trials reads
208 ns at 80 ns and 356 ns at 120 ns of wake.
