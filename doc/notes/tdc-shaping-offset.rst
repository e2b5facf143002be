TDC noise shaping short of one stage
====================================

The noise-shaping run at tt (six windows of 91.7 ps at the pins, no reset between them, run
``tt/shaping``) decoded 7, 8, 8, 8, 7 and 7 stages. The ring's gate was open for 83.4 ps each time,
which at the long-window LSB of 11.30 ps is 7.38 stages a window. The running sum of counts stayed
between -0.38 and +1.47 stages of the running sum of gate time over the LSB, and came back to +0.70
after the sixth window, so the residue carries over and the error does not grow as it would with a
reset each window (that case would lose up to a stage every window). It still exceeds the one-stage
bound by about half a stage.

The counts run 0.12 stages a window ahead of the gate time, about 1.4 ps. A ring that restarts from a
parked node gains that much on each short window compared with the mean stage delay of a 4 ns
window, most likely because the stage that was parked part-way resumes from its partial level while
the header and footer are still turning on. A constant gain of this kind is absorbed with the window
offset by TARGET, but it makes a short-window LSB differ from the trim's LSB. Fitting the offset from
the counts themselves would remove it from the figure and was not done. The run used six windows
instead of twelve to fit the time left.
