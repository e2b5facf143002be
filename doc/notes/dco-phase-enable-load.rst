DCO ring load and the phase enable
==================================

The loop bench's alignment runs of the whole IP at tt read the ring about 1.35 % faster than the
tuning bench at the same codes. At band 11 the whole IP ran at 4,053.8 MHz with FINE 272 and at
3,999.0 MHz with FINE 233, where the tuning bench's band 11 row (FINE 0, 256 and 511, through a
parabola) gives 3,999.8 and 3,945.4 MHz.

The two decks load the ring with the same instances. The ring nodes see the eight phase buffers,
the divider clock buffer and the three dummy loads of ``spice/phases.sp`` in both, the lane inputs
and their 2 fF of wire hang on the phase outputs in both, and both supplies are ideal sources. The
only other difference is the divider on divclk, which the tuning deck leaves open, and that node is
three stages past the buffer's input pair.

The difference is the state of ph_en. The sequencer raises ph_en only after the baseline reading,
and the alignment runs end two reference periods after the divider's release, so the phase
outputs never toggled in them. With ph_en low the eight phase buffers and the three dummy loads
have their tails switched off, their input pairs carry no current, and each ring node sees a
smaller gate capacitance. The tuning bench holds ph_en high, which is the state the loop locks in.

=====================================  ===============  ==============  ==========
Run at tt, band 11                     Whole IP (MHz)   Tuning (MHz)    Difference
=====================================  ===============  ==============  ==========
FINE 233, ph_en low                    3,999.0          4,007.3         +0.21 %
FINE 233, ph_en high                   about 3,947      3,945.4         −0.04 %
FINE 278, ph_en high, held 6 ns        4,004.8          4,008.1         +0.08 %
=====================================  ===============  ==============  ==========

The whole-IP figures come from the loop bench's alignment and cycles runs (rising edges of divclk,
a 5 ps step at the default charge tolerance, which reads about 0.2 % low). The tuning figure with
ph_en low is one slot of the tuning deck with its ph_en source at 0 V, and those with ph_en high
come from the band 11 row (FINE 0, 256 and 511, through a parabola). In the cycles run the same
FINE 233 fell from 3,999.0 to about 3,947 MHz when ph_en rose at 12.6 ns, and the loop then pulled
FINE from 233 to 284 over the locked cycles. So the two decks agree within 0.3 % in either state,
and the tuning bench, which holds ph_en high, needs no change.

The divider was also hung on divclk in one tuning run (div_run high, N = 16). At band 11, FINE 256
it read 3,977.5 MHz against 3,978.8 MHz without it (−0.03 %), with 26 % more equations and an
operating point that no longer converged, so the tuning deck leaves divclk open.

The alignment of the loop bench has to measure the ring after ph_en has risen (or with the phase
outputs running from the start), or the cycles run starts about 1.4 % (some 40 LSB) away from
lock. The wake-up bench holds ph_en low, as the IP does while the bias and the ring wake.

The phase path's tails were later moved to dco_en (see the note "Phase path: tails on the DCO's
enable"), and the ring's frequency no longer depends on ph_en.
