Logic, band search on a busy reading
====================================

The first band search counted every busy second reading as late, as the PI loop's decode does.
In the logic bench's behavioural loop at N = 15 the trial band 8 runs 12 % fast. Its second DIV
edge was 1.6 ns early, and the third arrived before REF's falling edge and opened a new window, so
the sample read busy. The step read the band as slow and dropped its bit, the search ended in
band 4 instead of 12, and the loop never locked.

BUSY only says that a window is open at the sample. SIGN is DIV sampled by REF, so it is high
when REF opened the window (DIV late) and low when DIV came first. A restart's difference now
takes its sign from SIGN at the first busy reading of the two, and the difference of the readings
is used only when neither is busy. In a calibrated start the PI loop's busy reading also takes its
sign from SIGN (-512 when low). A manual start keeps +512 for every busy reading, so the loop
bench's path is unchanged. The search then found band 12 and locked after 233 cycles, and targets
near both ends of the band range (band 2, with every reading of the first step busy and late, and
band 30, with the first DIV edge before the PFD is armed) locked in their bands.
