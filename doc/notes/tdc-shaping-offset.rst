TDC noise shaping short of one stage
====================================

The first noise-shaping run at tt (six windows of 91.7 ps at the pins, no reset between them)
decoded 7, 8, 8, 8, 7 and 7 stages. The ring's gate was open for 83.4 ps each time, which at the
long-window LSB of 11.30 ps is 7.38 stages a window. The running sum of counts stayed between -0.38
and +1.47 stages of the running sum of gate time over the LSB. The counts ran 0.12 stages a window
ahead of the gate time, a constant gain of the kind that TARGET absorbs with the window offset.

Such a run cannot tell a shaping TDC from one that loses its residue every window. With equal
windows a quantiser that truncates afresh makes the same error every time, and a fitted offset
removes it. With windows of uniformly random length and a least-squares offset, a truncating
quantiser over 32 windows read 0.74 to 1.03 stages, no worse than a shaping one.

The shaping run now uses 32 windows whose whole number of stages is drawn at random (fixed seed)
and whose fraction of a stage, at the trim's LSB, is about 0.75 in the first half and about 0.25 in
the second. A quantiser that loses its residue gains about a quarter of a stage a window in one half
and loses it in the other, so its summed count leaves the summed window time by about two stages,
while a shaping one stays within half a stage. The offset per window and the starting residue are
fitted so that the largest distance is least, and that distance is the figure. Only an offset that
puts one half's fractions on a stage boundary (within about 0.02 of a stage) hides a lost residue.

The first window of the run starts from reset, which has its own offset, so it is left out of the
fit and 32 windows remain. The first run of the present TDC at tt with uniform dither read 1.29
stages; with the dither above and the first window left out it read 0.86 stages, with an offset of
-14.6 ps a window. Its largest residuals were where s0 parked just over the tap's upper threshold,
where the window sweep read a step of two stages (TDC counted edge note).

The present window path stretches every window, and the fitted offset is +32 ps a window at tt,
+50 ps at ss_hot and +22 ps at ff_cold, up to four stages. The fit therefore searches offsets within
eight stages rather than two. Its figures are 0.56, 0.56 and 0.51 stages at tt, ss_hot and ff_cold.
The 33 windows at ss_hot with a 2 ns period in place of 4 ns read 0.91 stages against 0.76 (fit
within eight stages, window path without its pass gate), so the hold between windows bears on the
figure and the run keeps the reference period.
