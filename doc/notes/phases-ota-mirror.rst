Phase path: slow mirror turns the comparator single ended
=========================================================

An intermediate version read the ring with a five-transistor comparator (pMOS pair,
nMOS mirror). With a 1-fin, 40 nm mirror the mirror's pole was so slow that the
output edge followed the inp device alone: a 10 mV shift of the inp device moved its
phase by 1.05 ps and the inn device by 0.11 ps, so the comparator saw the ring's
single-ended slope (about 12 mV/ps) and not its differential slope. A faster 4-fin
mirror with 600 Ohm degeneration brought the pair to 0.41 ps and 0.48 ps per 10 mV,
but the mirror devices still cost 0.41 ps and 0.65 ps. The mirror was then removed:
the pair now works into ideal load resistors and an ideal tail resistor, so only the
pair's thresholds move the crossing.
